# ==============================================================================
# trim.py    27 C offset trim on the model, checked at -40 and 105 C
# ==============================================================================
import csv
import os

from measure import spectrum
from measure.bitstream import main
from measure.waves import MeasureError, dac_volts, figure

from . import common, int1_runs, params

TEMPERATURES = (27.0, -40.0, 105.0)
WEIGHTS = (1, 2, 4, 8, -16)
TRIM_TEMP = 27.0

# 4,096 averaged cycles after the sinc3 filter's start-up of three blocks
DECIMATION = 32
CYCLES = 4096 + 3 * DECIMATION

# A higher TRIM code raises the model's output mean (the trim units add to the
# input's charge), so the search clears a bit whose trial mean is above zero.
RISING = True


def label(degrees):
    return f"{'m' if degrees < 0 else ''}{abs(degrees):.0f}c"


def search(mean_of):
    """The TRIM code (-16 to 15) from a binary search on the sign of the mean, then the
    better of the final code and the one above it. mean_of(code) gives the mean in volts."""
    seen = {}

    def measured(code):
        if code not in seen:
            seen[code] = mean_of(code)
        return seen[code]

    offset_binary = 0
    for bit in range(4, -1, -1):
        trial = offset_binary | (1 << bit)
        above = measured(trial - 16) > 0
        if above != RISING:
            offset_binary = trial
    code = offset_binary - 16
    if code < 15 and abs(measured(code + 1)) < abs(measured(code)):
        code += 1
    return code, seen


def model_mean(program, folder, code):
    """The model's output mean (V) at one TRIM code, sinc3-decimated over the averaged cycles."""
    codes, _ = params.simulate_model(program, folder, f"trim{code:+d}", CYCLES, check=False, trim=code)
    return spectrum.sinc3_mean(dac_volts(codes), DECIMATION)


def trim_corner(what):
    """The run, temperature and seed of the sign-off's corner, which must be at TRIM_TEMP; what
    names the bench in the failure."""
    run, temp, seed = common.corner()
    if abs(temp - TRIM_TEMP) > 0.01:
        raise MeasureError(f"{what} at {TRIM_TEMP:g} C, not at {temp:g} C")
    return run, temp, seed


def trim_die(run, temp, seed):
    """int1's block runs on this die at each temperature, the search at 27 C and the model means at
    TRIM 0 and at the code found. Returns the figure lines, the code and the means before and after."""
    lines = []
    base, figures, state = common.loop_parameters(run, temp, seed, dynamics=False)
    lines += [figure(name, round(value, 6)) for name, value in figures.items()]

    # offset and trim steps of int1 at each temperature
    programs = {}
    for degrees in TEMPERATURES:
        found = int1_runs.offset_and_trim(run, degrees, a1=figures["a1_netlist"], name=f"model_int1_offset_{label(degrees)}",
                                          state=state if degrees == TRIM_TEMP else None)
        steps = [found["trim"][weight] for weight in WEIGHTS]
        values = dict(base, offset=found["offset"], trim_step=steps, kelvin=degrees + 273.15)
        folder = os.path.join(run["dir"], f"model_{label(degrees)}")
        os.makedirs(folder, exist_ok=True)
        programs[degrees] = (common.build(run, values, folder), folder)
        lines.append(figure(f"int1_offset_{label(degrees)}_uv", round(found["offset"] * 1e6, 2)))
        lines.append(figure(f"int1_sign_step_{label(degrees)}_uv", round(found["trim"][-16] * 1e6, 2)))

    # each code's mean once, since the search and the readings share codes
    means = {}

    def mean_at(degrees, code):
        if (degrees, code) not in means:
            means[degrees, code] = model_mean(*programs[degrees], code)
        return means[degrees, code]

    # search at 27 C, then the same code at every temperature
    code, _ = search(lambda trial: mean_at(TRIM_TEMP, trial))
    before = {degrees: mean_at(degrees, 0) for degrees in TEMPERATURES}
    after = {degrees: mean_at(degrees, code) for degrees in TEMPERATURES}
    return lines, code, before, after


def run():
    run, temp, seed = trim_corner("the trim bench steps the other temperatures itself and runs")
    lines, code, before, after = trim_die(run, temp, seed)
    yield from lines

    with open(os.path.join(run["dir"], "trim_offsets.csv"), "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["temp_c", "before_uv", "after_uv", "code"])
        for degrees in sorted(TEMPERATURES):
            writer.writerow([degrees, round(before[degrees] * 1e6, 2), round(after[degrees] * 1e6, 2), code])

    # model figures
    yield figure("trim_code", code)
    yield figure("offset_before_uv", round(max(abs(value) for value in before.values()) * 1e6, 2))
    yield figure("offset_before_27c_uv", round(abs(before[TRIM_TEMP]) * 1e6, 2))
    yield figure("offset_after_27c_uv", round(abs(after[TRIM_TEMP]) * 1e6, 2))
    yield figure("offset_after_uv", round(max(abs(value) for value in after.values()) * 1e6, 2))


if __name__ == "__main__":
    main(run)
