# ==============================================================================
# trim_process.py    27 C offset trim on the slow and fast process
# ==============================================================================
import math
import os

from measure.bitstream import main
from measure.waves import MeasureError, figure

from . import common, int1_runs
from .trim import TEMPERATURES, TRIM_TEMP, WEIGHTS, label, model_mean, search

# supply of each process at its corner
SUPPLIES = {"ss": 1.62, "ff": 1.98}


def settings(process, vdd):
    """The run's process and supply, if they are one of the pairs that the bench trims on."""
    try:
        vdd = float(vdd)
    except (TypeError, ValueError):
        raise MeasureError(f"the supply {vdd!r} is not a number") from None
    if process not in SUPPLIES or not abs(vdd - SUPPLIES[process]) < 1e-3:
        pairs = " or ".join(f"{name} at {volts:g} V" for name, volts in SUPPLIES.items())
        raise MeasureError(f"the trim over process runs on {pairs}, not on {process!r} at {vdd:g} V")
    return process, vdd


def worst_after(after):
    """The largest offset after the trim (V, unsigned) and its temperature, from the offset at each of TEMPERATURES."""
    unknown = set(after) - set(TEMPERATURES)
    if unknown:
        raise MeasureError(f"offsets at {sorted(unknown)} C, which the bench does not run")
    offsets = {}
    for degrees in TEMPERATURES:
        try:
            value = float(after[degrees])
        except KeyError:
            raise MeasureError(f"no offset after the trim at {degrees:g} C") from None
        except (TypeError, ValueError):
            raise MeasureError(f"the offset after the trim at {degrees:g} C is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"the offset after the trim at {degrees:g} C is not finite")
        offsets[degrees] = value
    worst = max(offsets, key=lambda degrees: abs(offsets[degrees]))
    return abs(offsets[worst]), worst


def run():
    run, temp, seed = common.corner()
    if abs(temp - TRIM_TEMP) > 0.01:
        raise MeasureError(f"the trim over process runs at {TRIM_TEMP:g} C and steps the others itself, not at {temp:g} C")
    settings(os.environ.get("SIGNOFF_PROCESS"), os.environ.get("SIGNOFF_VDD"))
    base, figures, state = common.loop_parameters(run, temp, seed, dynamics=False)
    for name, value in figures.items():
        yield figure(name, round(value, 6))

    # int1 on this die at each temperature
    programs = {}
    for degrees in TEMPERATURES:
        found = int1_runs.offset_and_trim(run, degrees, a1=figures["a1_netlist"], name=f"model_int1_offset_{label(degrees)}",
                                          state=state if degrees == TRIM_TEMP else None)
        steps = [found["trim"][weight] for weight in WEIGHTS]
        values = dict(base, offset=found["offset"], trim_step=steps, kelvin=degrees + 273.15)
        folder = os.path.join(run["dir"], f"model_{label(degrees)}")
        os.makedirs(folder, exist_ok=True)
        programs[degrees] = (common.build(run, values, folder), folder)
        yield figure(f"int1_offset_{label(degrees)}_uv", round(found["offset"] * 1e6, 2))
        yield figure(f"int1_sign_step_{label(degrees)}_uv", round(found["trim"][-16] * 1e6, 2))

    # each code's mean once
    means = {}

    def mean_at(degrees, code):
        if (degrees, code) not in means:
            means[degrees, code] = model_mean(*programs[degrees], code)
        return means[degrees, code]

    # search at 27 C, then the same code at -40 and 105 C
    code, _ = search(lambda trial: mean_at(TRIM_TEMP, trial))
    before = {degrees: mean_at(degrees, 0) for degrees in TEMPERATURES}
    after = {degrees: mean_at(degrees, code) for degrees in TEMPERATURES}
    worst, worst_temp = worst_after(after)

    # model figures
    yield figure("trim_code", code)
    for degrees in TEMPERATURES:
        yield figure(f"offset_before_{label(degrees)}_uv", round(before[degrees] * 1e6, 2))
        yield figure(f"offset_after_{label(degrees)}_uv", round(after[degrees] * 1e6, 2))
    yield figure("offset_after_uv", round(worst * 1e6, 2))
    yield figure("worst_temp_c", worst_temp)


if __name__ == "__main__":
    main(run)
