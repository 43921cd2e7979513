# ==============================================================================
# int1_runs.py    int1 block runs behind the real-number model
# ==============================================================================
import os
import resource

import numpy as np

from measure.bitstream import main
from measure.waves import MeasureError, column, figure, read_table, sample

from . import params
from .ngspice import ROOT, context, simulate

DC_BENCH     = os.path.join(ROOT, "benches", "model_int1_dc.sp")
CYCLES_BENCH = os.path.join(ROOT, "benches", "model_int1_cycles.inc")

# ------------------------------------------------------------------------------
# Clock and cycle timing
# ------------------------------------------------------------------------------
VCM    = 0.9
FCLK   = 1.28e6
PERIOD = 1 / FCLK
HALF   = PERIOD / 2
TSTART = 20e-9
EDGE   = 1e-9

# Times after the cycle's rising clock edge. Phase 1 is the first half of the
# cycle, and each cycle's input is set in the middle of the phase 2 before.
INPUT_AT    = -PERIOD / 4
SEL_AT      = HALF + 10e-9
TRIM_AT     = 40e-9
SUPPLY_AT   = 40e-9
SUPPLY_RAMP = 100e-9
HOLD_AT     = HALF - 20e-9
VX_AT       = PERIOD - 2e-9

# The nulled levels take each input at the cycle's clock edge and read the
# output 2 ns before it, late in phase 2, so that a new input reaches no step
# that is read, and no cycle is spent while it is set.
EARLY_INPUT_AT = 0.0
END_AT         = -2e-9

# Transient settings, checked against gear with a 1 ns step at reltol 1e-5 on
# the offset, supply and level schedules. At tt and ss_hot, offsets, trim steps
# and level steps agree within 0.3 uV, the supply sensitivity within 0.7 % and
# the slew rate within 0.2 %, as closely as at reltol 1e-4 with a fifth fewer
# time points. At ss_cold, where the level steps reach 2 mV, they agree
# within 10 uV (8 uV at reltol 1e-4). At reltol 3e-4 the offset moves by
# 0.9 uV and at 1e-3 by 5 uV. A step limit of 40 or 100 ns saves no time,
# since the points crowd at the clock edges. KLU and the trapezoidal rule take
# the CPU time from about 3.6 s a cycle with the default solver and gear to
# 2 s at tt.
STEP    = 20e-9
RELTOL  = 2e-4
OPTIONS = "method=trap klu"

TRIM_BITS = 5
SEL_BITS  = 8
VREF      = params.VREF


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------
def sel_levels(code):
    """SEL0 to SEL7 as 0 or 1, from an 8-bit string written SEL7 first or from a number."""
    if isinstance(code, str):
        if len(code) != SEL_BITS or set(code) - {"0", "1"}:
            raise MeasureError(f"SEL code {code!r} is not 8 binary digits")
        return [int(digit) for digit in reversed(code)]
    if isinstance(code, (int, np.integer)) and not isinstance(code, bool) and 0 <= code < 1 << SEL_BITS:
        return [(int(code) >> bit) & 1 for bit in range(SEL_BITS)]
    raise MeasureError(f"SEL code {code!r} is neither 8 binary digits nor 0 to 255")


def trim_levels(code):
    """TRIM0 to TRIM4 as 0 or 1, two's complement of -16 to 15."""
    if not isinstance(code, (int, np.integer)) or isinstance(code, bool) or not -16 <= code <= 15:
        raise MeasureError(f"TRIM code {code!r} is not a whole number from -16 to 15")
    return [(int(code) >> bit) & 1 for bit in range(TRIM_BITS)]


def checked(schedule):
    """The schedule as complete cycle dicts, or a failure naming the first bad entry."""
    cycles = []
    for index, cycle in enumerate(schedule):
        if not isinstance(cycle, dict):
            raise MeasureError(f"cycle {index} is not a dict")
        unknown = set(cycle) - {"vin", "sel", "trim", "avdd"}
        if unknown:
            raise MeasureError(f"cycle {index} has unknown keys {sorted(unknown)}")
        entry = {"vin": cycle.get("vin", 0.0), "sel": cycle.get("sel", "00001111"),
                 "trim": cycle.get("trim", 0), "avdd": cycle.get("avdd", 0.0)}
        for key in ("vin", "avdd"):
            try:
                entry[key] = float(entry[key])
            except (TypeError, ValueError):
                raise MeasureError(f"cycle {index}: {key} {entry[key]!r} is not a number") from None
            if not np.isfinite(entry[key]):
                raise MeasureError(f"cycle {index}: {key} is not finite")
        if abs(entry["vin"]) > 1.0 or abs(entry["avdd"]) > 0.2:
            raise MeasureError(f"cycle {index}: input {entry['vin']} V or supply offset {entry['avdd']} V out of range")
        sel_levels(entry["sel"])
        trim_levels(entry["trim"])
        cycles.append(entry)
    if not cycles:
        raise MeasureError("the schedule has no cycles")
    return cycles


# ------------------------------------------------------------------------------
# Sources of a schedule
# ------------------------------------------------------------------------------
def start(index):
    return TSTART + index * PERIOD


def pwl(name, plus, minus, values, offset, ramp=EDGE):
    """A PWL source that holds values[0] from time zero and moves to values[k] at start(k) + offset."""
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            at = start(index) + offset
            points += [(at, values[index - 1]), (at + ramp, values[index])]
    text = " ".join(f"{time:.6e} {value}" for time, value in points)
    return f"{name} {plus} {minus} pwl({text})"


def sources(cycles, input_at=INPUT_AT):
    """AVDD, input, SEL and TRIM sources for the cycles, each changed at its own point of the cycle."""
    lines = [pwl("vavdd", "avdd", "0", [f"{{vdd + {cycle['avdd']:.6g}}}" for cycle in cycles], SUPPLY_AT, SUPPLY_RAMP)]
    lines.append(pwl("vinp", "srcp", "0", [f"{VCM + cycle['vin'] / 2:.9g}" for cycle in cycles], input_at))
    lines.append(pwl("vinn", "srcn", "0", [f"{VCM - cycle['vin'] / 2:.9g}" for cycle in cycles], input_at))
    for bit in range(SEL_BITS):
        levels = ["{vdd}" if sel_levels(cycle["sel"])[bit] else "0" for cycle in cycles]
        lines.append(pwl(f"vsel{bit}", f"sels{bit}", "0", levels, SEL_AT))
    for bit in range(TRIM_BITS):
        levels = ["{vdd}" if trim_levels(cycle["trim"])[bit] else "0" for cycle in cycles]
        lines.append(pwl(f"vtrim{bit}", f"trims{bit}", "0", levels, TRIM_AT))
    return lines


def control(name, stop, step, reltol):
    return [f".options reltol={reltol} {OPTIONS}",
            ".control", "set num_threads=1",
            f"tran {step:.6g} {stop:.9e} 0 {step:.6g}",
            "let vo = v(outp) - v(outn)",
            "let vx = v(xdut.sump) - v(xdut.sumn)",
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata {name}.txt vo vx",
            ".endc"]


# ------------------------------------------------------------------------------
# Transient
# ------------------------------------------------------------------------------
def steepest(time, vo, direction, window=2e-9):
    """Steepest rate of change of vo in the direction of the given sign, in V/us, over the window.

    The window keeps the figure from depending on where the simulator put its
    points.
    """
    grid = np.arange(time[0], time[-1] - window, window / 8)
    if grid.size == 0:
        raise MeasureError("the record is shorter than the slope window")
    rise = np.interp(grid + window, time, vo) - np.interp(grid, time, vo)
    return float(np.max(rise * (1.0 if direction >= 0 else -1.0))) / window * 1e-6


def cycles(run, schedule, temp=None, name="model_int1_cycles", state=None, step=STEP, reltol=RELTOL, early=False):
    """Per-cycle figures of one int1 transient over the schedule.

    vo holds one value more than the schedule: vo[n] is the differential output
    read late in phase 1 of cycle n, before the cycle integrates, so
    vo[n + 1] - vo[n] is the step of cycle n. With early, each input is set at
    its cycle's clock edge and vo[n] is read 2 ns before it, and clean marks
    every step as free of the next cycle's changes. vx[n] is the differential
    summing-node voltage just before phase 2 of cycle n ends. slope[n] is the
    steepest rate of change of the output in the direction of the cycle's
    step, in V/us. The kick that the sampling capacitors give the output at
    the start of phase 2 runs against the step, so it is not counted. cpu is
    the CPU time of the ngspice runs in seconds.

    state is the settled start from start_state() at the same temperature,
    which is run first when it is not given.
    """
    entries = checked(schedule)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    if state is None:
        state = start_state(run, temp, f"{name}_state")
    if early:
        result = transient(run, CYCLES_BENCH, sources(entries, EARLY_INPUT_AT), len(entries), temp, name, state, step,
                           reltol, END_AT)
        result["clean"] = [True] * len(entries)
    else:
        result = transient(run, CYCLES_BENCH, sources(entries), len(entries), temp, name, state, step, reltol)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return result


def transient(run, bench, source_lines, count, temp, name, state, step=STEP, reltol=RELTOL, read_at=HOLD_AT):
    """Held outputs, summing-node errors and slopes of count cycles of an integrator deck, which
    names its integrator xdut, driven by the given sources from the settled start. The outputs
    are read at read_at from the start of each cycle and of the one after the last."""
    stop = start(count) + HALF
    data = os.path.join(run["dir"], f"{name}.txt")
    if os.path.exists(data):
        os.remove(data)
    start_values = [f".param cm0 = {state['cm']:.9g}", f".param cmc0 = {state['cmc']:.9g}"]
    simulate(run, name, bench, temp=temp, lines=list(source_lines) + control(name, stop, step, reltol),
             tail=start_values, minutes=60)
    table = read_table(data)
    time, vo = column(table, "time"), column(table, "vo")
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{name} stopped at {time[-1]:.4g} s, before {stop:.4g} s")
    holds = sample(table, "vo", [start(index) + read_at for index in range(count + 1)])
    ends = sample(table, "vx", [start(index) + VX_AT for index in range(count)])
    slopes = []
    for index in range(count):
        inside = (time >= start(index)) & (time <= start(index + 1))
        if np.count_nonzero(inside) < 3:
            raise MeasureError(f"cycle {index} of {name} has too few time points")
        slopes.append(steepest(time[inside], vo[inside], holds[index + 1] - holds[index]))
    return {"vo": [float(value) for value in holds], "vx": [float(value) for value in ends],
            "slope": slopes, "cycles": count}


# ------------------------------------------------------------------------------
# Arithmetic on per-cycle results
# ------------------------------------------------------------------------------
def numbers(values, what, least=1):
    """A finite 1-D float array of at least the given length, or a failure naming it."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a list of numbers") from None
    if array.ndim != 1 or array.size < least:
        raise MeasureError(f"{what} needs at least {least} values, it has {array.size if array.ndim == 1 else 'a table of'}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} holds a value that is not finite")
    return array


def output_steps(vo):
    """Step of each cycle, vo[n + 1] - vo[n]."""
    return np.diff(numbers(vo, "the held outputs", 2))


def pair_means(steps):
    """Mean step of each pair of cycles (00001111 then 11110000), which cancels the DAC unit mismatch."""
    steps = numbers(steps, "the pair steps", 2)
    if steps.size % 2:
        raise MeasureError(f"{steps.size} steps do not make whole pairs")
    return steps.reshape(-1, 2).mean(axis=1)


def gain(a1):
    a1 = float(a1)
    if not np.isfinite(a1) or not 0.1 < a1 < 2:
        raise MeasureError(f"a1 = {a1} is not a sampling gain")
    return a1


def fit_a1(levels, steps):
    """Slope of the pair-averaged output step against the differential input, and its intercept."""
    levels = numbers(levels, "the input levels", 2)
    steps = numbers(steps, "the level steps", 2)
    if levels.size != steps.size:
        raise MeasureError(f"{levels.size} input levels against {steps.size} steps")
    if np.ptp(levels) <= 0:
        raise MeasureError("the input levels are all the same")
    slope, intercept = np.polyfit(levels, steps, 1)
    return gain(slope), float(intercept)


def input_offset(steps, a1):
    """Input-referred offset from the steps of whole pairs at zero input: the input that gives the same step."""
    return float(np.mean(pair_means(steps))) / gain(a1)


def trim_bit_steps(reference, bits, a1):
    """Signed input-referred step of each trim bit: its cycle's output step less the TRIM 0 cycle's, over a1."""
    reference = numbers([reference], "the TRIM 0 step")[0]
    return (numbers(bits, "the trim bit steps") - reference) / gain(a1)


def sensitivity(offset_high, offset_low, swing):
    """Offset change per volt of supply, from offsets at supplies swing volts apart."""
    offset_high, offset_low = numbers([offset_high, offset_low], "the two offsets", 2)
    swing = float(swing)
    if not np.isfinite(swing) or swing <= 0:
        raise MeasureError(f"a supply swing of {swing} V gives no sensitivity")
    return float(offset_high - offset_low) / swing


# ------------------------------------------------------------------------------
# Schedules
# ------------------------------------------------------------------------------
LOW   = "00001111"
HIGH  = "11110000"
EMPTY = "00000000"
FULL  = "11111111"

TRIM_CODES = (1, 2, 4, 8, -16)
TRIM_NAMES = ("1", "2", "4", "8", "sign")

# Pair levels in this order, after a preamble that takes the output to -0.4 V,
# keep the held output within +-0.4 V.
LEVELS      = (0.8, -0.8, 0.4, 0.0, -0.4)
GAIN_LEVELS = (0.4, -0.4)

# DAC codes that give no step at each level
HOLD_CODES = {0.8: "11111111", 0.4: "00111111", 0.0: LOW, -0.4: "00000011", -0.8: EMPTY}

SUPPLY_OFFSET = 0.02
SUPPLY_PAIRS  = 2


def pair(vin=0.0, avdd=0.0):
    return [{"vin": vin, "sel": LOW, "avdd": avdd}, {"vin": vin, "sel": HIGH, "avdd": avdd}]


def held_pair(vin):
    """A pair at one input, then a cycle at the same input whose DAC code holds the output.

    The third cycle keeps the input until the read that ends the pair, and the
    next input is set in its phase 2.
    """
    return pair(vin) + [{"vin": vin, "sel": HOLD_CODES[vin]}]


def trim_section():
    return [{"sel": LOW, "trim": code} for code in (0,) + TRIM_CODES]


def gain_section():
    return [cycle for level in GAIN_LEVELS for cycle in held_pair(level)]


def supply_section(trail=True):
    """Pairs at each supply offset in turn, with a cycle left out before each change of AVDD and after the last pairs.

    AVDD ramps early in phase 1, before the read that ends the cycle before,
    so that cycle's step sees the ramp and is not used. Without trail the
    section must end the run, where the last pairs' steps are read before
    anything changes. The first cycle stays even after the settling pair, since
    at ss_cold each step carries some of the ones before, and leaving it out
    there moved the supply sensitivity by 9 %.
    """
    cycles = [{"sel": LOW}]
    for offset in (SUPPLY_OFFSET, -SUPPLY_OFFSET):
        cycles += [cycle for _ in range(SUPPLY_PAIRS) for cycle in pair(avdd=offset)]
        cycles.append({"sel": LOW, "avdd": offset})
    return cycles if trail else cycles[:-1]


def level_section():
    return [{"vin": -0.8, "sel": LOW}] + [cycle for level in LEVELS for cycle in held_pair(level)]


# Each of the nine levels is sampled with the DAC at its zero code, in pairs
# of 11110000 after 00001111 and 00001111 after 11110000, so that the pair
# holds every unit once and every unit's previous reference once each way.
# The units' own errors and their memories then cancel in the pair's mean.
# With each level fed back by the code of its own value, the steps at tt lay
# 110 to 230 uV apart from one set of units to another, mostly from the memory
# of the units on SEL4 to SEL7, which the model would read as sampling
# error. The first cycle at a new level is left out, because at
# ss_cold the input switches carry a few percent of the previous level into
# it, which a band-limited input never asks for. The levels alternate in sign,
# so that the held output stays within +-1 V.
NULL_LEVELS = tuple(round(0.2 * k, 1) for k in range(-4, 5))
NULL_ORDER  = (-0.8, 0.8, -0.6, 0.6, -0.4, 0.4, -0.2, 0.2, 0.0)

# The cycle left out puts all units on one reference, and the cycle after it,
# on one of the pair's codes, is counted against the pair's cycle on the same
# code. Their previous references differ on SEL0 to SEL3 or on SEL4 to SEL7
# alone, so each level gives the memory of one half of the units, and the
# halves alternate along the levels. At tt the units on SEL4 to SEL7 keep
# about -0.06 % of their previous reference and the others under 0.01 %, so
# neither half stands for the array. The first code at +0.8 V steps the output by about +0.8 V, which
# gives the slew rate as well.
MEMORY_PLAN = {-0.8: (EMPTY, HIGH), -0.6: (FULL, HIGH), -0.4: (FULL, LOW), -0.2: (FULL, HIGH), 0.0: (FULL, LOW),
               0.2: (EMPTY, LOW), 0.4: (EMPTY, HIGH), 0.6: (EMPTY, LOW), 0.8: (EMPTY, HIGH)}
HALVES = {"sel0_3": [1, 1, 1, 1, 0, 0, 0, 0], "sel4_7": [0, 0, 0, 0, 1, 1, 1, 1]}

# the settling cycle's code, which takes the held output to about +0.2 V
SETTLE_CODE = "00000011"


def level_code(level):
    """The SEL code whose DAC level is the given one, its units counted from SEL0."""
    units = int(round((float(level) / VREF + 1) * SEL_BITS / 2))
    if not 0 <= units <= SEL_BITS or abs(VREF * (2 * units / SEL_BITS - 1) - level) > 1e-9:
        raise MeasureError(f"{level} V is not a level of the DAC")
    return "0" * (SEL_BITS - units) + "1" * units


def null_section():
    """A settling cycle, then each level of NULL_ORDER in turn: the cycle that takes up the new input,
    the memory cycle and the pair. It runs with early inputs, which reach no counted step."""
    cycles = [{"vin": 0.0, "sel": SETTLE_CODE}]
    for level in NULL_ORDER:
        first, memory = MEMORY_PLAN[level]
        pair = [LOW, HIGH] if memory == HIGH else [HIGH, LOW]
        cycles += [{"vin": level, "sel": code} for code in [first, memory] + pair]
    return cycles


def null_cycles():
    """For each level of NULL_LEVELS, the counted cycles of null_section: the memory cycle, then the
    pair. Also the index of the cycle that steps the output by about +0.8 V."""
    found = {level: [2 + 4 * index, 3 + 4 * index, 4 + 4 * index] for index, level in enumerate(NULL_ORDER)}
    return [found[level] for level in NULL_LEVELS], found[0.8][0] - 1


def memory_half(previous, reference):
    """The half of the units whose previous references differ between two codes, or a failure."""
    differ = [int(a != b) for a, b in zip(sel_levels(previous), sel_levels(reference))]
    for name, units in HALVES.items():
        if differ == units:
            return name
    raise MeasureError(f"the codes {previous} and {reference} differ on units {differ}, not on one half")


def sampled_inputs(part, indices, caps, table):
    """The input that int1 sampled in each given cycle, in volts of an ideal Cs1, and the level of
    the references that its bottom plates came from.

    Each step is taken back to the charge of the cycle by ota1's virtual-ground
    error at the held outputs before and after it, as the model adds it, and
    the DAC's charge is taken out with each unit's own value. part holds
    the section's steps, held outputs and codes.
    """
    units = numbers(caps.get("c1_netlist"), "the dac1 units", SEL_BITS)
    ci1, cp1, ctrim = (float(caps[name]) for name in ("ci1", "cp1", "ctrim"))
    cs1 = float(np.sum(units))
    outputs, errors = (numbers(values, "the virtual-ground table", 3) for values in table)
    steps = used(part, indices, "the null steps")
    held = numbers(part.get("vo"), "the held outputs", max(indices) + 1)[list(indices)]
    codes = part.get("sel")
    if codes is None or len(codes) != len(part["steps"]):
        raise MeasureError("the null steps come without their DAC codes")

    def error(value):
        return np.interp(value, outputs, errors) - np.interp(0.0, outputs, errors)

    def signs(code):
        return 2 * np.array(sel_levels(code)) - 1

    inputs, previous = [], []
    for index, step, before in zip(indices, steps, held):
        if index == 0:
            raise MeasureError("the first cycle of the section has no previous code")
        after = before + step
        charge = step - ((ci1 + cp1 + cs1 + ctrim) * error(after) - (ci1 + cp1) * error(before)) / ci1
        inputs.append((charge * ci1 + VREF * float(np.dot(units, signs(codes[index])))) / cs1)
        previous.append(VREF * float(np.dot(units, signs(codes[index - 1]))) / cs1)
    return np.array(inputs), np.array(previous)


def null_figures(null_part, caps, table):
    """The sampled input (V) at each level with no memory in it, the memory eps of the whole array at
    each level, that of each half where it was measured, and the slew rate (V/us).

    Each half's memory is fitted over its levels, and the array's is their
    mean. The pair's plates come from the zero code, so the pair's mean holds
    the level's memory of that code, which is taken out with the array's eps.
    """
    chosen, slewing = null_cycles()
    codes = null_part.get("sel")
    found = [sampled_inputs(null_part, cycles, caps, table) for cycles in chosen]
    halves = {name: ([], []) for name in HALVES}
    for level, cycles, (inputs, previous) in zip(NULL_LEVELS, chosen, found):
        if abs(previous[0] - previous[-1]) < 0.4:
            raise MeasureError(f"the memory cycle at {level} V comes from nearly the pair's reference")
        name = memory_half(codes[cycles[0] - 1], codes[cycles[-1] - 1])
        halves[name][0].append(level)
        halves[name][1].append(float((inputs[0] - inputs[-1]) / (previous[0] - previous[-1])))
    fits = [np.polynomial.polynomial.Polynomial(params.memory_fit(*halves[name])) for name in HALVES]
    memory = [float(np.mean([fit(level) for fit in fits])) for level in NULL_LEVELS]
    sampled = [float(np.mean(inputs[-2:]) - eps * (np.mean(previous[-2:]) - level))
               for level, eps, (inputs, previous) in zip(NULL_LEVELS, memory, found)]
    slew = numbers(null_part["slope"], "the slopes", slewing + 1)[slewing]
    return {"levels": list(NULL_LEVELS), "sampled": sampled, "memory_levels": list(NULL_LEVELS), "memory": memory,
            "halves": halves, "slew": float(slew)}


def slew_section():
    return [{"vin": 0.8, "sel": EMPTY}]


def settled(schedule):
    """Whether each cycle's step is free of the next cycle's changes.

    The input and AVDD of a cycle are both set before the read that ends the
    cycle before, and the input feeds through to the held output by about
    0.14 mV per volt. A step is used only where the next cycle keeps both.
    """
    entries = checked(schedule)
    return [index + 1 == len(entries) or all(entries[index][key] == entries[index + 1][key] for key in ("vin", "avdd"))
            for index in range(len(entries))]


def split(sections, result):
    """Each section's steps, their clean flags, held outputs, errors and slopes, from one run over all of them."""
    schedule = [cycle for _, section in sections for cycle in section]
    steps = output_steps(result["vo"])
    clean = np.array(result["clean"] if "clean" in result else settled(schedule), dtype=bool)
    codes = [entry["sel"] for entry in checked(schedule)]
    if steps.size != len(schedule):
        raise MeasureError(f"{steps.size} steps for a schedule of {len(schedule)} cycles")
    parts, first = {}, 0
    for label, section in sections:
        last = first + len(section)
        parts[label] = {"steps": steps[first:last], "clean": clean[first:last],
                        "sel": codes[first:last],
                        "vo": numbers(result["vo"], "the held outputs")[first:last],
                        "vx": numbers(result["vx"], "the summing-node errors")[first:last],
                        "slope": numbers(result["slope"], "the slopes")[first:last]}
        first = last
    return parts


def run_sections(run, sections, temp=None, name="model_int1_cycles", state=None, early=False):
    """One transient over the sections in turn, split into its sections."""
    result = cycles(run, [cycle for _, section in sections for cycle in section], temp, name, state, early=early)
    return split(sections, result), result


# ------------------------------------------------------------------------------
# Figures of each section
# ------------------------------------------------------------------------------
def used(part, indices, what):
    """The steps of a section at the given cycles, each of which must be free of the next cycle's changes."""
    steps = numbers(part.get("steps"), what, max(indices) + 1)
    clean = np.asarray(part.get("clean", []), dtype=bool)
    if clean.shape != steps.shape:
        raise MeasureError(f"{what} come without a clean flag for each cycle")
    dirty = [index for index in indices if not clean[index]]
    if dirty:
        raise MeasureError(f"{what} use cycles {dirty}, whose next cycle changes the input or AVDD")
    return steps[list(indices)]


def held_pair_cycles(count, first=0):
    return [first + 3 * index + offset for index in range(count) for offset in (0, 1)]


def gain_figures(offset_part, gain_part):
    """a1 from the zero-input pair and the pairs at GAIN_LEVELS."""
    zero = pair_means(used(offset_part, [0, 1], "the zero-input pair"))
    pairs = pair_means(used(gain_part, held_pair_cycles(len(GAIN_LEVELS)), "the gain pairs"))
    return fit_a1((0.0,) + GAIN_LEVELS, np.concatenate([zero, pairs]))[0]


def offset_trim_figures(offset_part, trim_part, a1):
    trim = used(trim_part, range(1 + len(TRIM_CODES)), "the trim steps")
    bits = trim_bit_steps(trim[0], trim[1:], a1)
    offset = input_offset(used(offset_part, [0, 1], "the offset pair"), a1)
    return {"offset": offset, "trim": dict(zip(TRIM_CODES, (float(bit) for bit in bits))), "a1": a1}


def level_figures(level_part, slew_part):
    """Pair-averaged step at each level with the outputs and errors of its cycles, a1 and the slew rate."""
    count = len(LEVELS)
    chosen = held_pair_cycles(count, 1)
    means = pair_means(used(level_part, chosen, "the level steps"))
    a1, intercept = fit_a1(LEVELS, means)
    slew = numbers(slew_part["slope"], "the slew cycle's slope")[0]
    vo = numbers(level_part["vo"], "the level outputs", 1 + 3 * count)[chosen].reshape(count, 2)
    vx = numbers(level_part["vx"], "the level errors", 1 + 3 * count)[chosen].reshape(count, 2)
    return {"levels": list(LEVELS), "steps": [float(step) for step in means], "vo": vo.tolist(), "vx": vx.tolist(),
            "a1": a1, "intercept": intercept, "slew": slew}


def supply_figures(supply_part, a1):
    size = 2 * SUPPLY_PAIRS
    high = input_offset(used(supply_part, range(1, 1 + size), "the pairs at the high supply"), a1)
    low = input_offset(used(supply_part, range(2 + size, 2 + 2 * size), "the pairs at the low supply"), a1)
    return {"sensitivity": sensitivity(high, low, 2 * SUPPLY_OFFSET), "offset_high": high, "offset_low": low, "a1": a1}


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------
def sweep(run, temp=None, name="model_int1_dc", tail=()):
    """The table of the DC deck and the settled start of the transient, which takes its values where the output is zero."""
    figures = simulate(run, name, DC_BENCH, temp=temp, tail=tail)
    try:
        count = int(figures["points"])
        vo = [figures[f"vo_{index}"] for index in range(count)]
        vx = [figures[f"vx_{index}"] for index in range(count)]
        state = {"cm": VCM + figures["cmc"] - figures["bias"], "cmc": figures["cmc"]}
    except KeyError as missing:
        raise MeasureError(f"{name} printed no {missing}") from None
    if not all(np.isfinite(value) and 0 < value < 1.8 for value in state.values()):
        raise MeasureError(f"{name} gives no settled start: {state}")
    return numbers(vo, "the swept outputs"), numbers(vx, "the summing-node errors"), state


def monotonic(vo, vx):
    """The table as lists, if the output rises and the summing-node error falls at every point."""
    vo, vx = numbers(vo, "the swept outputs", 3), numbers(vx, "the summing-node errors", 3)
    if vo.size != vx.size:
        raise MeasureError(f"{vo.size} outputs against {vx.size} summing-node errors")
    if not np.all(np.diff(vo) > 0):
        raise MeasureError("the swept outputs do not rise at every point")
    if not np.all(np.diff(vx) < 0):
        raise MeasureError("the summing-node error does not fall at every point of the sweep")
    return [float(value) for value in vo], [float(value) for value in vx]


# The table runs to 0.2 V inside the supply in 0.1 V steps, which reaches
# ota1's swing at every corner. Each point costs about a quarter of a second
# at tt, and at 0.1 V a straight line between points stays within 0.3 uV of
# the 0.05 V table up to +-1 V.
WIDE_SWEEP = [".param sweep_to = 'floor((vdd - 0.2) * 10 + 1e-6) / 10'",
              ".param sweep_from = '-floor((vdd - 0.2) * 10 + 1e-6) / 10'",
              ".param sweep_step = 0.1"]


def vx_table(run, temp=None, name="model_int1_dc"):
    """Differential output and differential summing-node voltage of int1 held in phase 2, swept
    to 0.2 V inside the supply, and the settled start of the transients at the same temperature.

    The summing-node difference is ota1's virtual-ground error with its offset,
    and falls as the output rises (OUTP - OUTN = -A (SUMP - SUMN)). A curve
    that does not fall at every point fails.
    """
    vo, vx, state = sweep(run, temp, name, tail=WIDE_SWEEP)
    return monotonic(vo, vx), state


def start_state(run, temp=None, name="model_int1_state"):
    """Output common mode and CMFB gate voltage that int1 settles to, from the DC deck at zero output.

    The switched-capacitor CMFB puts the output common mode at VCM plus its
    gate voltage less the bias voltage, a few millivolts under VCM.
    """
    return sweep(run, temp, name, tail=[".param sweep_from = -0.05", ".param sweep_to = 0.05"])[2]


def dc_gain(vo, vx):
    """ota1's gain from the table, the slope of -vo against vx."""
    vo, vx = numbers(vo, "the outputs", 2), numbers(vx, "the errors", 2)
    return -float(np.polyfit(vx, vo, 1)[0])


def offset_and_trim(run, temp=None, a1=None, name="model_int1_offset", state=None):
    """Input-referred offset (V) and signed step of each trim bit (V, keyed by bit weight), at TRIM 0.

    The offset is the input that gives the same output step, from a 00001111 /
    11110000 pair at zero input. Each bit's step is its cycle's step less that
    of the TRIM 0 cycle, both at SEL 00001111. Both are divided by a1, which is
    measured in the same transient unless it is given.
    """
    sections = [("settle", pair()), ("offset", pair()), ("trim", trim_section())]
    if a1 is None:
        sections[1:1] = [("gain", gain_section())]
    parts, result = run_sections(run, sections, temp, name, state)
    if a1 is None:
        a1 = gain_figures(parts["offset"], parts["gain"])
    figures = offset_trim_figures(parts["offset"], parts["trim"], a1)
    figures.update(cycles=result["cycles"], cpu=result["cpu"])
    return figures


def linearity(run, temp=None, name="model_int1_linearity", state=None):
    """Pair-averaged output step (V) at each input level (V), held output before and error at the end of each cycle.

    Also a1, the slope of step against level, and the slew rate (V/us), the
    steepest slope of a cycle that steps the output by about +0.8 V.
    """
    sections = [("settle", pair()), ("levels", level_section()), ("slew", slew_section())]
    parts, result = run_sections(run, sections, temp, name, state)
    figures = level_figures(parts["levels"], parts["slew"])
    figures.update(cycles=result["cycles"], cpu=result["cpu"])
    return figures


def sampled_levels(run, caps, table, temp=None, name="model_int1_levels", state=None):
    """The sampled input (V) at each nulled level, the tracking memory of the array and of each half of
    the units, and the slew rate (V/us), from one transient. caps holds int1's capacitors with the extracted
    dac1 units, and table ota1's virtual-ground error."""
    parts, result = run_sections(run, [("null", null_section())], temp, name, state, early=True)
    figures = null_figures(parts["null"], caps, table)
    figures.update(cycles=result["cycles"], cpu=result["cpu"])
    return figures


def supply_sensitivity(run, temp=None, a1=None, name="model_int1_supply", state=None):
    """Input-referred offset change per volt of AVDD (V/V, signed) and the offsets (V) at +20 and -20 mV."""
    sections = [("settle", pair()), ("supply", supply_section(trail=False))]
    if a1 is None:
        sections[1:1] = [("gain", gain_section()), ("offset", pair())]
    parts, result = run_sections(run, sections, temp, name, state)
    if a1 is None:
        a1 = gain_figures(parts["offset"], parts["gain"])
    figures = supply_figures(parts["supply"], a1)
    figures.update(cycles=result["cycles"], cpu=result["cpu"])
    return figures


SHARED = [("settle", pair()), ("offset", pair()), ("trim", trim_section()), ("supply", supply_section()),
          ("levels", level_section()), ("slew", slew_section())]


def shared_figures(parts):
    levels = level_figures(parts["levels"], parts["slew"])
    return {"offset_trim": offset_trim_figures(parts["offset"], parts["trim"], levels["a1"]), "linearity": levels,
            "supply": supply_figures(parts["supply"], levels["a1"])}


def shared_runs(run, temp=None, name="model_int1_cycles", state=None):
    """All three transient results from one transient, with the a1 of the level pairs throughout."""
    parts, result = run_sections(run, SHARED, temp, name, state)
    figures = shared_figures(parts)
    figures.update(cycles=result["cycles"], cpu=result["cpu"])
    return figures


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------
VX_OUTPUTS = (-0.6, -0.3, 0.0, 0.3, 0.6)


def signed(value, scale=1000):
    """A level for a figure name, n800 for -0.8 V."""
    number = int(round(value * scale))
    return f"{'n' if number < 0 else 'p' if number > 0 else ''}{abs(number)}"


def figures():
    run = context()
    vo, vx, state = sweep(run)
    vo, vx = monotonic(vo, vx)
    for output in VX_OUTPUTS:
        index = int(np.argmin(np.abs(np.array(vo) - output)))
        if abs(vo[index] - output) > 1e-3:
            raise MeasureError(f"the sweep has no point at {output} V")
        yield figure(f"vx_{signed(output)}_uv", round(1e6 * vx[index], 3))
    yield figure("ota1_dc_gain", dc_gain(vo, vx))

    shared = shared_runs(run, state=state)
    offset_trim, levels, supply = shared["offset_trim"], shared["linearity"], shared["supply"]
    yield figure("offset_uv", 1e6 * offset_trim["offset"])
    for code, label in zip(TRIM_CODES, TRIM_NAMES):
        yield figure(f"trim_step{label}_uv", 1e6 * offset_trim["trim"][code])
    yield figure("a1", levels["a1"])
    yield figure("slew_v_per_us", levels["slew"])
    for level, step in zip(levels["levels"], levels["steps"]):
        yield figure(f"level_{signed(level)}_step_mv", 1e3 * step)
    yield figure("supply_sensitivity", supply["sensitivity"])
    yield figure("supply_offset_high_uv", 1e6 * supply["offset_high"])
    yield figure("supply_offset_low_uv", 1e6 * supply["offset_low"])
    yield figure("start_cm_mv", 1e3 * state["cm"])
    yield figure("cycles", shared["cycles"])
    yield figure("cpu_per_cycle_s", shared["cpu"] / shared["cycles"])


if __name__ == "__main__":
    main(figures)
