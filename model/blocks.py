# ==============================================================================
# blocks.py    capacitors, ota and quantizer runs for the model
# ==============================================================================
import math
import os
import re

import numpy as np

from measure.dac1_spread import MIM, parse, sampling_units
from measure.waves import MeasureError

from .ngspice import ROOT, simulate

UNITS = 8
PROBE_HZ = 1e6


# ------------------------------------------------------------------------------
# Kit MIM values at the corner
# ------------------------------------------------------------------------------
def mim_values(run, sizes, mismatch, name):
    """Capacitance of one kit MIM of each (w, l), from an AC run; with mismatch each entry is a draw of its own."""
    lines = [f".param MC_MM_SWITCH = {1 if mismatch else 0}"]
    for index, (width, length) in enumerate(sizes):
        lines += [f"v{index} a{index} 0 dc 0 ac 1", f"x{index} a{index} 0 {MIM} w={width} l={length}"]
    lines += [".control", "set num_threads=1", f"ac lin 1 {PROBE_HZ} {PROBE_HZ}"]
    for index in range(len(sizes)):
        lines += [f"let mim{index} = abs(i(v{index}))", f"echo mim{index} = $&mim{index}"]
    lines += [".endc", ".end"]
    found = simulate(run, name, lines)
    try:
        return [found[f"mim{index}"] / (2 * math.pi * PROBE_HZ) for index in range(len(sizes))]
    except KeyError as missing:
        raise MeasureError(f"{name} printed no {missing}") from None


# ------------------------------------------------------------------------------
# Capacitors from the netlist
# ------------------------------------------------------------------------------
def capacitors(run, draw):
    """Differential unit and array values of int1 (extracted, with its wiring) and dac2 (schematic), in farads.

    draw scales each dac1 unit by a fixed-seed mismatch draw of the kit's MIM,
    16 factors (p side then n side), or None for the drawn values alone.
    """
    try:
        with open(run["netlist"]) as stream:
            text = stream.read()
    except OSError as error:
        raise MeasureError(f"can't read {run['netlist']}: {error}") from None
    mims, wires = parse(text, "int1")
    second = schematic_mims(text, "dac2")
    sizes = sorted({(width, length) for _, _, width, length in mims + second})
    value = dict(zip(sizes, mim_values(run, sizes, False, "model_mim")))

    def device(width, length):
        return value[(width, length)]

    def between(pairs, top, bottom):
        return sum(device(w, l) for t, b, w, l in pairs if t == top and b == bottom)

    def wire(table, one, other):
        return table.get(frozenset((one, other)), 0.0)

    units = sampling_units(mims, wires, device)
    if draw is not None:
        if len(draw) != 2 * UNITS:
            raise MeasureError(f"the mismatch draw has {len(draw)} factors, not {2 * UNITS}")
        units = {"p": units["p"] * np.asarray(draw[:UNITS]), "n": units["n"] * np.asarray(draw[UNITS:])}

    result = {"c1": list((units["p"] + units["n"]) / 2)}
    integrating, trim, parasitic = [], [], []
    for side in ("p", "n"):
        summing, output, top = f"sum{side}", f"out{side}", f"xtrim_top{side}"
        integrating.append(between(mims, summing, output) + wire(wires, summing, output))
        trim.append(sum(device(w, l) + wire(wires, t, b) for t, b, w, l in mims if t == top))
        parasitic.append(sum(c for pair, c in wires.items() if summing in pair and pair != frozenset((summing, output))))
    result["ci1"], result["ctrim"], result["cp1"] = (float(np.mean(values)) for values in (integrating, trim, parasitic))

    second_units = []
    for index in range(UNITS):
        second_units.append(np.mean([between(second, f"top{side}", f"b{side}{index}") for side in ("p", "n")]))
    result["c2"] = second_units
    result["ci2"] = float(np.mean([between(second, f"sum{side}", f"out{side}") for side in ("p", "n")]))
    for name in ("ci1", "ctrim", "ci2"):
        if not result[name] > 0:
            raise MeasureError(f"no {name} found in the netlist")
    if min(result["c2"]) <= 0:
        raise MeasureError("a dac2 unit is missing from the netlist")
    return result


def schematic_mims(text, cell):
    """The MIM devices (top, bottom, w, l) of a schematic subcircuit, whose wire loads carry unit suffixes."""
    lines = text.lower().split("\n")
    kept = [line for line in lines if not line.lstrip().startswith("c")]
    mims, _ = parse("\n".join(kept), cell)
    return mims


def unit_draw(run):
    """16 factors that scale the dac1 units by the kit's MIM mismatch, drawn with the run's seed."""
    mims, _ = parse(open(run["netlist"]).read(), "int1")
    sizes = {(w, l) for t, b, w, l in mims if t.startswith("xdac_top")}
    if len(sizes) != 1:
        raise MeasureError(f"the dac1 units have {len(sizes)} sizes, not one")
    size = sizes.pop()
    nominal = mim_values(run, [size], False, "model_mim_nominal")[0]
    drawn = mim_values(run, [size] * 2 * UNITS, True, "model_mim_draw")
    return [value / nominal for value in drawn]


# ------------------------------------------------------------------------------
# Amplifiers and quantizer
# ------------------------------------------------------------------------------
def ota1(run):
    """ota1 in its integrating phase: gain, loop crossover, slew-free figures and the .noise estimates."""
    found = simulate(run, "model_ota1_loop", os.path.join(ROOT, "benches", "ota1_loop.sp"))
    names = {"gain_db": "dc_gain_db", "crossover_hz": "loop_crossover_hz", "ugf_hz": "ugf_hz",
             "flicker_v": "flicker_uv_20hz_10khz_estimate", "density_v": "thermal_density_nv_estimate"}
    try:
        result = {key: found[name] for key, name in names.items()}
    except KeyError as missing:
        raise MeasureError(f"the ota1 loop run printed no {missing}") from None
    result["flicker_v"] *= 1e-6
    result["density_v"] *= 1e-9
    return result


def ota2_gain(run):
    found = simulate(run, "model_ota2_loop", os.path.join(ROOT, "benches", "ota2_loop.sp"))
    if "dc_gain_db" not in found:
        raise MeasureError("the ota2 loop run printed no dc_gain_db")
    return 10 ** (found["dc_gain_db"] / 20)


def thresholds(run):
    """The eight comparator thresholds in volts differential, each the middle of its hysteresis."""
    found = simulate(run, "model_quantizer", os.path.join(ROOT, "benches", "quantizer.sp"))
    try:
        values = [found[f"threshold{index}_mv"] * 1e-3 for index in range(1, UNITS + 1)]
    except KeyError as missing:
        raise MeasureError(f"the quantizer run printed no {missing}") from None
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise MeasureError(f"the thresholds are not in order: {values}")
    return values
