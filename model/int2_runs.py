# ==============================================================================
# int2_runs.py    int2 block runs behind the real-number model
# ==============================================================================
import os
import resource

import numpy as np

from measure.waves import MeasureError

from . import int1_runs as runs
from .ngspice import ROOT, simulate

DC_BENCH     = os.path.join(ROOT, "benches", "model_int2_dc.sp")
CYCLES_BENCH = os.path.join(ROOT, "benches", "model_int2_cycles.inc")

TH_BITS = 8

# The comparators give TH just after their strobe, early in phase 1.
TH_AT = runs.TRIM_AT

# The table holds the outputs next to zero and, in 0.1 V steps, from 1 V to
# 0.2 V inside the supply, as int1's does, which places ota2's swing.
OUTER_SWEEP = [".param outer_to = 'floor((vdd - 0.2) * 10 + 1e-6) / 10'"]
STRETCHES = ("centre", "high", "low")


# ------------------------------------------------------------------------------
# Codes and schedule
# ------------------------------------------------------------------------------
def th_levels(code):
    """TH0 to TH7 as 0 or 1 for a thermometer code of 0 to 8 units."""
    if not isinstance(code, (int, np.integer)) or isinstance(code, bool) or not 0 <= code <= TH_BITS:
        raise MeasureError(f"thermometer code {code!r} is not a whole number from 0 to {TH_BITS}")
    return [1 if bit < code else 0 for bit in range(TH_BITS)]


def level_units(level):
    """The thermometer code whose DAC level is the given one."""
    units = int(round((float(level) / runs.VREF + 1) * TH_BITS / 2))
    if not 0 <= units <= TH_BITS or abs(runs.VREF * (2 * units / TH_BITS - 1) - level) > 1e-9:
        raise MeasureError(f"{level} V is not a level of dac2")
    return units


def checked(schedule):
    """The schedule as cycle dicts with an input and a thermometer code, or a failure naming the first bad entry."""
    cycles = []
    for index, cycle in enumerate(schedule):
        if not isinstance(cycle, dict) or set(cycle) != {"vin", "th"}:
            raise MeasureError(f"cycle {index} is not a dict of vin and th")
        try:
            vin = float(cycle["vin"])
        except (TypeError, ValueError):
            raise MeasureError(f"cycle {index}: vin {cycle['vin']!r} is not a number") from None
        if not np.isfinite(vin) or abs(vin) > 1.0:
            raise MeasureError(f"cycle {index}: input {vin} V out of range")
        th_levels(cycle["th"])
        cycles.append({"vin": vin, "th": int(cycle["th"])})
    if not cycles:
        raise MeasureError("the schedule has no cycles")
    return cycles


def sources(cycles):
    """Input and TH sources for the cycles: each input at its cycle's clock edge, as int1's nulled
    levels take theirs, and each code early in phase 1."""
    lines = [runs.pwl("vinp", "srcp", "0", [f"{runs.VCM + cycle['vin'] / 2:.9g}" for cycle in cycles], runs.EARLY_INPUT_AT)]
    lines.append(runs.pwl("vinn", "srcn", "0", [f"{runs.VCM - cycle['vin'] / 2:.9g}" for cycle in cycles],
                          runs.EARLY_INPUT_AT))
    for bit in range(TH_BITS):
        levels = ["{vdd}" if th_levels(cycle["th"])[bit] else "0" for cycle in cycles]
        lines.append(runs.pwl(f"vth{bit}", f"ths{bit}", "0", levels, TH_AT))
    return lines


def pulse(name, node, rise, fall, inverted=False):
    """A phase source high from rise to fall after each clock edge, with 2 ns edges centred on
    those times, or low there where inverted. A fall past the next edge starts the run inside
    the phase, as the settled start takes it."""
    edge = 2e-9
    clock = runs.TSTART + runs.EDGE
    high, low = ("0", "{vdd}") if inverted else ("{vdd}", "0")
    if fall > runs.PERIOD:
        first, second, begin, width = high, low, fall - runs.PERIOD, rise - (fall - runs.PERIOD)
    else:
        first, second, begin, width = low, high, rise, fall - rise
    return (f"{name} {node} 0 pulse({first} {second} {clock + begin - edge / 2:.6e} {edge:.3e} {edge:.3e} "
            f"{width - edge:.6e} {runs.PERIOD:.6e})")


def phase_sources(edges):
    """The eight phase sources at the clock generator's edges (from blocks.phase_edges), each complement
    on its phase's edges."""
    p1_rise = edges["clk_p1"]
    p1_fall = p1_rise + edges["width1"]
    p2_rise = runs.HALF + edges["clk_p2"]
    p2_fall = runs.PERIOD + edges["clk_p1"] - edges["gap21"]
    if not 0 < p1_rise < p1_fall < p2_rise < p2_fall - edges["lag2r"] or p2_fall <= runs.PERIOD:
        raise MeasureError(f"the clock generator's edges {edges} give no two phases that do not overlap")
    windows = {"p1": (p1_rise, p1_fall), "p1d": (p1_rise + edges["lag1r"], p1_fall + edges["lag1f"]),
               "p2": (p2_rise, p2_fall), "p2d": (p2_rise + edges["lag2r"], p2_fall + edges["lag2f"])}
    lines = []
    for phase, (rise, fall) in windows.items():
        lines += [pulse(f"v{phase}", phase, rise, fall), pulse(f"v{phase}b", f"{phase}b", rise, fall, inverted=True)]
    return lines


# Each level is fed back by the thermometer code of its own value, as int1's
# are, and the cycle that takes up the new input is left out.
NULL_LEVELS = runs.NULL_LEVELS


def null_section():
    cycles = [{"vin": 0.0, "th": TH_BITS // 2}]
    for level in NULL_LEVELS:
        cycles += [{"vin": level, "th": level_units(level)}] * 2
    return cycles


def null_cycles():
    """The counted cycle of each level in null_section."""
    return [2 + 2 * index for index in range(len(NULL_LEVELS))]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def sampled_inputs(vo, schedule, caps, gain):
    """The input that int2 sampled in each cycle, in volts of an ideal Cs2, from the held outputs
    before and after it. The step is taken back to the cycle's charge through the model's
    finite-gain leak, and the DAC's charge is taken out with each unit's value."""
    vo = runs.numbers(vo, "the held outputs", 2)
    if vo.size != len(schedule) + 1:
        raise MeasureError(f"{vo.size} held outputs for a schedule of {len(schedule)} cycles")
    units = runs.numbers(caps.get("c2"), "the dac2 units", TH_BITS)
    ci2 = float(caps["ci2"])
    cs2 = float(np.sum(units))
    gain = float(gain)
    if not np.isfinite(gain) or gain <= 1 or not ci2 > 0:
        raise MeasureError(f"a gain of {gain} and Ci2 of {ci2} F give no int2")
    inputs = []
    for index, cycle in enumerate(schedule):
        charge = ci2 * (vo[index + 1] * (1 + (1 + cs2 / ci2) / gain) - vo[index] * (1 + 1 / gain))
        signs = 2 * np.array(th_levels(cycle["th"])) - 1
        inputs.append((charge + runs.VREF * float(np.dot(units, signs))) / cs2)
    return np.array(inputs)


def null_figures(vo, caps, gain):
    """The sampled input (V) at each level of NULL_LEVELS."""
    schedule = null_section()
    chosen = null_cycles()
    if not all(schedule[index]["vin"] == schedule[index - 1]["vin"] for index in chosen):
        raise MeasureError("a counted int2 cycle takes up a new input")
    inputs = sampled_inputs(vo, schedule, caps, gain)
    return {"levels": list(NULL_LEVELS), "sampled": [float(inputs[index]) for index in chosen]}


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------
def vx_table(run, temp=None, name="model_int2_dc"):
    """int2's output and summing-node difference held in phase 2, next to zero and out to 0.2 V
    inside the supply, and the settled start of its transient."""
    figures = simulate(run, name, DC_BENCH, temp=temp, tail=OUTER_SWEEP)
    vo, vx = [], []
    try:
        for stretch in STRETCHES:
            count = int(figures[f"points_{stretch}"])
            vo += [figures[f"vo_{stretch}_{index}"] for index in range(count)]
            vx += [figures[f"vx_{stretch}_{index}"] for index in range(count)]
        state = {"cm": runs.VCM + figures["cmc"] - figures["bias"], "cmc": figures["cmc"]}
    except KeyError as missing:
        raise MeasureError(f"{name} printed no {missing}") from None
    if not all(np.isfinite(value) and 0 < value < 1.8 for value in state.values()):
        raise MeasureError(f"{name} gives no settled start: {state}")
    order = np.argsort(vo)
    return runs.monotonic(np.asarray(vo)[order], np.asarray(vx)[order]), state


def sampled_levels(run, caps, gain, state, edges, temp=None, name="model_int2_levels"):
    """The sampled input (V) of int2 at each nulled level, from one transient from the settled start
    with the phases at the clock generator's edges."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    schedule = checked(null_section())
    result = runs.transient(run, CYCLES_BENCH, sources(schedule) + phase_sources(edges), len(schedule), temp, name,
                            state, read_at=runs.END_AT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = null_figures(result["vo"], caps, gain)
    figures.update(cycles=result["cycles"], cpu=(after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime))
    return figures
