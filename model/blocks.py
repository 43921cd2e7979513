# ==============================================================================
# blocks.py    capacitors, ota and quantizer runs for the model
# ==============================================================================
import math
import os
import re

import numpy as np

from measure.dac1_spread import MIM, parse, sampling_units
from measure.waves import MeasureError

from .ngspice import ROOT, inlined, simulate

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
    netlist_units = list((units["p"] + units["n"]) / 2)
    sides = (list(units["p"]), list(units["n"]))
    if draw is not None:
        if len(draw) != 2 * UNITS:
            raise MeasureError(f"the mismatch draw has {len(draw)} factors, not {2 * UNITS}")
        units = {"p": units["p"] * np.asarray(draw[:UNITS]), "n": units["n"] * np.asarray(draw[UNITS:])}

    result = {"c1": list((units["p"] + units["n"]) / 2), "c1_netlist": netlist_units, "c1_sides": sides}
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
    """16 factors that scale the dac1 units by the sign-off models' MIM mismatch, drawn with the run's seed."""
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


# ------------------------------------------------------------------------------
# The two views of the kit's MIM mismatch
# ------------------------------------------------------------------------------
# The sign-off's continuous models give the MIM's random sigma as sw_mm_cmim
# in models_global.spice, and the kit's classic model file as the factor of
# AGAUSS in czero, in % over the square root of the area in um2.
CONTINUOUS   = re.compile(r"^\+?\s*sw_mm_cmim\s*=\s*([0-9.eE+-]+)", re.MULTILINE)
CLASSIC      = re.compile(r"AGAUSS\(0,\s*1\.0,\s*1\)\s*\*\s*0\.01\s*\*\s*([0-9.]+)\s*\*")
CLASSIC_FILE = os.path.join("libs.ref", "sky130_fd_pr", "spice", "sky130_fd_pr__cap_mim_m3_1.model.spice")


def kit_root(header):
    """The kit's folder (sky130A) and the models_global.spice that the corner's header includes."""
    try:
        with open(header) as stream:
            lines = stream.read().split("\n")
    except OSError as error:
        raise MeasureError(f"can't read {header}: {error}") from None
    for line in lines:
        match = re.match(r"^\s*\.include\s+['\"]?(\S+?models_global\.spice)", line, re.IGNORECASE)
        if match:
            path = match.group(1)
            return os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(path)))), path
    raise MeasureError(f"{header} includes no models_global.spice")


def mim_mismatch(run):
    """The MIM's random sigma in %/sqrt(um2) of the sign-off's models and of the kit's classic model file."""
    root, models = kit_root(run["header"])
    found = {}
    for label, path, pattern, scale in (("continuous", models, CONTINUOUS, 100.0),
                                        ("classic", os.path.join(root, CLASSIC_FILE), CLASSIC, 1.0)):
        try:
            with open(path) as stream:
                match = pattern.search(stream.read())
        except OSError as error:
            raise MeasureError(f"can't read {path}: {error}") from None
        if not match:
            raise MeasureError(f"{path} gives no MIM mismatch")
        found[label] = float(match.group(1)) * scale
    if not all(value > 0 for value in found.values()):
        raise MeasureError(f"the MIM mismatch figures {found} are not positive")
    return found


def scaled_draw(draw, ratio):
    """The same draw with each factor's deviation from one scaled by ratio."""
    draw = np.asarray(draw, dtype=float)
    if draw.size != 2 * UNITS or not np.all(np.isfinite(draw)) or not ratio > 0:
        raise MeasureError(f"a draw of {draw.size} factors and a ratio of {ratio} can't be scaled")
    return list(1 + (draw - 1) * ratio)


def apply_draw(caps, draw):
    """The capacitors with the dac1 units of the netlist scaled by a draw of 16 factors, p side then n side."""
    draw = np.asarray(draw, dtype=float)
    if draw.size != 2 * UNITS:
        raise MeasureError(f"the mismatch draw has {draw.size} factors, not {2 * UNITS}")
    positive, negative = (np.asarray(side, dtype=float) for side in caps["c1_sides"])
    return dict(caps, c1=list((positive * draw[:UNITS] + negative * draw[UNITS:]) / 2))


# ------------------------------------------------------------------------------
# Clock generator
# ------------------------------------------------------------------------------
# Phase 2 integrates from the rise of its delayed copy, which drives the
# bottom plates, to its own fall, which opens the top plates. The clockgen
# bench runs with a 20 ns step limit in place of its own 0.1 ns, which gives
# the window within 0.07 ns at tt for a tenth of the time.
EDGE_MEASURES = [
    ".meas tran integrate trig v(p2d) val=half rise=1 td='start - period / 2' targ v(p2) val=half fall=1 td='start - period / 2'",
    ".meas tran clk_p2 trig v(clk) val=half fall=1 td=start targ v(p2) val=half rise=1 td=start",
]
EDGE_NAMES = ("integrate", "clk_p1", "width1", "clk_p2", "gap21", "lag1r", "lag1f", "lag2r", "lag2f")


def phase_edges(run):
    """The clock generator's edges at the corner, in seconds: phase 2's integrating time, and the rise
    of each phase after the clock's edge, its width, and the lags of the delayed copies."""
    body = inlined(os.path.join(ROOT, "benches", "clockgen.sp"))
    steps = [index for index, line in enumerate(body) if line.strip().lower().startswith(".tran")]
    if len(steps) != 1:
        raise MeasureError(f"the clockgen bench has {len(steps)} .tran lines, not one")
    words = body[steps[0]].split()
    body[steps[0]] = " ".join([words[0], "20n"] + words[2:])
    found = simulate(run, "model_clockgen", body, tail=EDGE_MEASURES)
    try:
        edges = {name: found[name.lower()] for name in EDGE_NAMES}
    except KeyError as missing:
        raise MeasureError(f"the clock generator's run printed no {missing}") from None
    period = 1 / 1.28e6
    if not 0 < edges["integrate"] < period / 2 or not all(0 < edges[name] < period for name in EDGE_NAMES):
        raise MeasureError(f"the clock generator's edges {edges} do not fit in a cycle")
    return edges
