# ==============================================================================
# params.py    model parameters from the block runs
# ==============================================================================
import math
import os
import re
import subprocess

import numpy as np

from measure.waves import MeasureError

from .ngspice import ROOT, cpu_seconds

FCLK = 1.28e6
VREF = 0.8

# polynomial orders of the sampled charge and of the tracking memory
CHARGE_ORDER = 5
MEMORY_ORDER = 2

SOURCES = ["model/model_bench.sv", "model/labdsm_model.sv", "benches/dwa_bench.sv", "rtl/dwa_top.sv", "rtl/dwa.sv"]


def levels_and_values(levels, values, what, least):
    """Levels and values as float arrays of equal length, the levels rising, or a failure naming them."""
    try:
        levels, values = np.asarray(levels, dtype=float), np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"the {what} are not numbers") from None
    if levels.ndim != 1 or levels.shape != values.shape or levels.size < least:
        raise MeasureError(f"the {what} need {least} or more levels, each with one value")
    if not np.all(np.isfinite(levels)) or not np.all(np.isfinite(values)):
        raise MeasureError(f"the {what} hold a value that is not finite")
    if np.any(np.diff(levels) <= 0):
        raise MeasureError(f"the levels of the {what} must rise")
    return levels, values


def charge_fit(levels, sampled, order=CHARGE_ORDER):
    """A polynomial through an integrator's sampled input at each nulled level, in volts of its ideal sampling capacitor.

    Gives the coefficients from the first order up, the input offset (the
    constant term) and the rms residual of the fit. Both odd and even terms are
    kept, so the fit carries HD2 and HD3 of the sampling.
    """
    levels, sampled = levels_and_values(levels, sampled, "sampled-charge levels", order + 3)
    if np.ptp(levels) <= 0.5:
        raise MeasureError("the sampled-charge levels span less than 0.5 V")
    coefficients = np.polynomial.polynomial.polyfit(levels, sampled, order)
    residual = sampled - np.polynomial.polynomial.polyval(levels, coefficients)
    if not 0.5 < coefficients[1] < 1.5:
        raise MeasureError(f"the sampled-charge fit has a slope of {coefficients[1]:.4g}, not about one")
    return [float(value) for value in coefficients[1:]], float(coefficients[0]), float(np.sqrt(np.mean(residual ** 2)))


def memory_fit(levels, memory, order=MEMORY_ORDER):
    """A polynomial eps(vin) through the tracking memory measured at each level, from the constant term up."""
    levels, memory = levels_and_values(levels, memory, "memory levels", order + 1)
    coefficients = np.polynomial.polynomial.polyfit(levels, memory, order)
    if np.max(np.abs(np.polynomial.polynomial.polyval(levels, coefficients))) > 0.5:
        raise MeasureError("the tracking memory exceeds half of the previous reference, which is no sampling error")
    return [float(value) for value in coefficients]


def swing(outputs, errors, fraction=0.1):
    """The outputs (low, high) where the integrator's gain, -d(output)/d(error), falls to a fraction of its gain at
    zero output, from its DC table, or the table's ends where the gain holds to them."""
    outputs, errors = np.asarray(outputs, dtype=float), np.asarray(errors, dtype=float)
    if outputs.size < 5 or outputs.shape != errors.shape or not np.all(np.isfinite(outputs) & np.isfinite(errors)):
        raise MeasureError("the swing needs a table of five or more finite points")
    if np.any(np.diff(outputs) <= 0) or not outputs[0] < 0 < outputs[-1]:
        raise MeasureError("the swing needs outputs that rise through zero")
    rises = np.diff(errors)
    if np.any(rises >= 0):
        raise MeasureError("the error does not fall at every point of the table")
    gains = -np.diff(outputs) / rises
    middles = (outputs[1:] + outputs[:-1]) / 2
    centre = int(np.searchsorted(middles, 0.0))
    reference = np.mean(gains[max(centre - 1, 0):centre + 1])
    limit = fraction * reference

    def edge(indices, end):
        previous = None
        for index in indices:
            if gains[index] < limit:
                if previous is None:
                    raise MeasureError("the gain is below its limit next to zero output")
                share = (gains[previous] - limit) / (gains[previous] - gains[index])
                return float(middles[previous] + share * (middles[index] - middles[previous]))
            previous = index
        return float(end)

    low = edge(range(centre - 1, -1, -1), outputs[0])
    high = edge(range(centre, gains.size), outputs[-1])
    return low, high


def ground_error(outputs, errors):
    """ota1's virtual-ground error table, sorted by output and checked to fall as the output rises."""
    order = np.argsort(outputs)
    outputs, errors = np.asarray(outputs, dtype=float)[order], np.asarray(errors, dtype=float)[order]
    if outputs.size < 3 or np.any(np.diff(outputs) <= 0) or not np.all(np.isfinite(errors)):
        raise MeasureError("the virtual-ground table needs three or more distinct finite points")
    if np.polyfit(outputs, errors, 1)[0] >= 0:
        raise MeasureError("ota1's virtual-ground error rises with its output, so its sign is wrong")
    return list(outputs), list(errors)


def assemble(caps, ota, gain2, thresholds, table, charge, slew, temp, offset=0.0, trim_steps=None,
             supply=0.0, noise=True, seed=1, integrate=None, swings=None, memory=None, charge2=None):
    """Every model parameter in SI units.

    charge and charge2 are the sampled-charge polynomials of int1 and int2 from
    the first order up (int2's from the constant term), memory the eps(vin) of
    int1's units on SEL0 to SEL3 and of those on SEL4 to SEL7, each from the
    constant term, integrate the time from the delayed phase 2 edge to the fall
    of phase 2, and swings the clip levels (low, high) of int1 and int2.
    """
    if len(thresholds) != 8:
        raise MeasureError(f"{len(thresholds)} thresholds, not 8")
    steps = trim_steps if trim_steps is not None else [0.0] * 5
    if len(steps) != 5:
        raise MeasureError(f"{len(steps)} trim steps, not 5")
    charge = list(charge) + [0.0] * (CHARGE_ORDER - len(charge))
    charge2 = list(charge2 if charge2 is not None else [0.0, 1.0])
    charge2 += [0.0] * (CHARGE_ORDER + 1 - len(charge2))
    halves = [list(half) + [0.0] * (MEMORY_ORDER + 1 - len(half)) for half in (memory or ([0.0], [0.0]))]
    if len(charge) != CHARGE_ORDER or len(charge2) != CHARGE_ORDER + 1 or len(halves) != 2 \
            or any(len(half) != MEMORY_ORDER + 1 for half in halves):
        raise MeasureError("a sampling polynomial has more terms than the model takes")
    if integrate is None or not 0 < integrate < 0.5 / FCLK:
        raise MeasureError(f"an integrating time of {integrate} s does not fit in phase 2")
    if swings is None or len(swings) != 2 or not all(low < 0 < high for low, high in swings):
        raise MeasureError(f"the swings {swings} are not a low and a high level of each integrator")
    return {
        "fclk": FCLK, "t_integrate": integrate, "vref": VREF,
        "c1": caps["c1"], "ci1": caps["ci1"], "cp1": caps["cp1"], "ctrim": caps["ctrim"],
        "c2": caps["c2"], "ci2": caps["ci2"], "gain2": gain2, "threshold": thresholds,
        "crossover": ota["crossover_hz"], "slew": slew,
        "error_out": table[0], "error_in": table[1], "charge_poly": charge,
        "memory_low_poly": halves[0], "memory_high_poly": halves[1],
        "charge2_poly": charge2,
        "swing1_low": swings[0][0], "swing1_high": swings[0][1], "swing2_low": swings[1][0], "swing2_high": swings[1][1],
        "offset": offset, "trim_step": steps, "supply": supply, "kelvin": temp + 273.15,
        "thermal_density": ota["density_v"], "flicker_rms": ota["flicker_v"],
        "noise_on": 1 if noise else 0, "seed": seed,
    }


def write_svh(parameters, path):
    """The parameters as SystemVerilog assignments, which the model includes at time 0."""
    lines = ["// written by model/params.py from the block runs of this folder"]
    for name, value in parameters.items():
        if isinstance(value, (list, tuple)):
            if name == "error_out":
                lines.append(f"error_points = {len(value)};")
            for index, item in enumerate(value):
                lines.append(f"{name}[{index}] = {float(item)!r};")
        elif isinstance(value, int):
            lines.append(f"{name} = {value};")
        else:
            if not math.isfinite(value):
                raise MeasureError(f"the model parameter {name} is not finite")
            lines.append(f"{name} = {float(value)!r};")
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


def compile_model(folder):
    """The model and the DWA RTL built by Icarus in the run folder, with its params.svh."""
    program = os.path.join(folder, "model.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-s", "model_bench", "-I", folder, "-o", program] + [os.path.join(ROOT, source) for source in SOURCES],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"iverilog failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return program


def simulate_model(program, folder, name, cycles, trace=False, check=True, **stimulus):
    """DOUT of one model run, one code a cycle, and the DWA checker's failures in it, or None where
    check is off. With trace, also int1's and int2's outputs and the sel code of each cycle, as
    an array of three columns."""
    path = os.path.join(folder, f"{name}.txt")
    arguments = [f"+out={path}", f"+cycles={cycles}"] + [f"+{key}={value}" for key, value in stimulus.items()]
    if not check:
        arguments.append("+check=0")
    trace_path = os.path.join(folder, f"{name}_trace.txt")
    if trace:
        if os.path.exists(trace_path):
            os.remove(trace_path)
        arguments.append(f"+trace={trace_path}")
    before = cpu_seconds()
    done = subprocess.run(["vvp", "-n", program] + arguments, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as stream:
        stream.write(done.stdout + done.stderr + f"\nmodel run CPU time {cpu_seconds() - before:.2f} s\n")
    if done.returncode != 0 or "error" in done.stdout.lower():
        raise MeasureError(f"the model run {name} failed: {(done.stdout + done.stderr).strip()[-300:]}")
    found = re.findall(r"^dwa_failures = ([0-9]+)$", done.stdout, re.MULTILINE)
    stopped = re.findall(r"^dwa_check = off$", done.stdout, re.MULTILINE)
    if (len(found), len(stopped)) != ((1, 0) if check else (0, 1)):
        raise MeasureError(f"the model run {name} printed {len(found)} DWA checks, where {int(check)} was asked for")
    failures = int(found[0]) if check else None
    try:
        codes = np.loadtxt(path, dtype=int, ndmin=1)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read the model's codes {path}: {error}") from None
    if codes.size != cycles or np.any((codes < 0) | (codes > 8)):
        raise MeasureError(f"the model run {name} wrote {codes.size} codes, not {cycles} from 0 to 8")
    if not trace:
        return codes, failures
    try:
        outputs = np.loadtxt(trace_path, dtype=float, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read the model's integrator outputs {trace_path}: {error}") from None
    if outputs.shape != (cycles, 3) or not np.all(np.isfinite(outputs)):
        raise MeasureError(f"the model run {name} traced {outputs.shape} values, not three a cycle for {cycles} cycles")
    return codes, failures, outputs
