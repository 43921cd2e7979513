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

# The clock generator's non-overlap and delayed edges take about 20 ns of each
# phase 2 (clockgen bench, 11 to 19 ns gap and 3 to 7 ns lag).
EDGES = 20e-9

SOURCES = ["model/model_bench.sv", "model/labdsm_model.sv", "benches/dwa_bench.sv", "rtl/dwa_top.sv", "rtl/dwa.sv"]


def charge_table(levels, steps, a1):
    """int1's sampled charge as a table in volts of an ideal Cs1, from the output step at each
    level with the DAC balancing it: the level plus its step's excess over the zero level's,
    which is the offset's, referred to the input by a1."""
    levels, steps = np.asarray(levels, dtype=float), np.asarray(steps, dtype=float)
    if levels.size < 3 or levels.shape != steps.shape or not np.all(np.isfinite(steps)):
        raise MeasureError("the sampled-charge table needs three or more finite levels")
    if np.any(np.diff(levels) <= 0) or 0.0 not in levels:
        raise MeasureError("the sampled-charge levels must rise and hold zero")
    if not 0 < a1 < 2:
        raise MeasureError(f"a1 of {a1} is not a gain of this integrator")
    zero = steps[levels == 0.0][0]
    return list(levels), list(levels + (steps - zero) / a1), float(zero / a1)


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
             supply=0.0, noise=True, seed=1):
    """Every model parameter in SI units."""
    if len(thresholds) != 8:
        raise MeasureError(f"{len(thresholds)} thresholds, not 8")
    steps = trim_steps if trim_steps is not None else [0.0] * 5
    if len(steps) != 5:
        raise MeasureError(f"{len(steps)} trim steps, not 5")
    return {
        "fclk": FCLK, "t_integrate": 0.5 / FCLK - EDGES, "vref": VREF,
        "c1": caps["c1"], "ci1": caps["ci1"], "cp1": caps["cp1"], "ctrim": caps["ctrim"],
        "c2": caps["c2"], "ci2": caps["ci2"], "gain2": gain2, "threshold": thresholds,
        "crossover": ota["crossover_hz"], "slew": slew,
        "error_out": table[0], "error_in": table[1], "charge_in": charge[0], "charge_out": charge[1],
        "offset": offset, "trim_step": steps, "supply": supply, "kelvin": temp + 273.15,
        "thermal_density": ota["density_v"], "flicker_rms": ota["flicker_v"],
        "noise_on": 1 if noise else 0, "seed": seed,
    }


def write_svh(parameters, path):
    """The parameters as SystemVerilog assignments, which the model includes at time 0."""
    lines = ["// written by model/params.py from the block runs of this folder"]
    for name, value in parameters.items():
        if isinstance(value, (list, tuple)):
            if name in ("error_out", "charge_in"):
                lines.append(f"{'error_points' if name == 'error_out' else 'charge_points'} = {len(value)};")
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


def simulate_model(program, folder, name, cycles, **stimulus):
    """DOUT of one model run, one code a cycle, and the DWA checker's failures in it."""
    path = os.path.join(folder, f"{name}.txt")
    arguments = [f"+out={path}", f"+cycles={cycles}"] + [f"+{key}={value}" for key, value in stimulus.items()]
    before = cpu_seconds()
    done = subprocess.run(["vvp", "-n", program] + arguments, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as stream:
        stream.write(done.stdout + done.stderr + f"\nmodel run CPU time {cpu_seconds() - before:.2f} s\n")
    if done.returncode != 0 or "error" in done.stdout.lower():
        raise MeasureError(f"the model run {name} failed: {(done.stdout + done.stderr).strip()[-300:]}")
    found = re.findall(r"^dwa_failures = ([0-9]+)$", done.stdout, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"the model run {name} printed no DWA check")
    try:
        codes = np.loadtxt(path, dtype=int, ndmin=1)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read the model's codes {path}: {error}") from None
    if codes.size != cycles or np.any((codes < 0) | (codes > 8)):
        raise MeasureError(f"the model run {name} wrote {codes.size} codes, not {cycles} from 0 to 8")
    return codes, int(found[0])
