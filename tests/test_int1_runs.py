# ==============================================================================
# test_int1_runs.py    tests of the int1 block-run arithmetic
# ==============================================================================
import numpy as np
import pytest

from measure.waves import MeasureError
from model import int1_runs as runs

A1 = 0.5


def held(steps, first=0.0):
    """Held outputs that give these cycle steps."""
    return np.concatenate([[first], first + np.cumsum(steps)])


def part(steps, vo=None, vx=None, slope=None, clean=None):
    count = len(steps)
    return {"steps": np.asarray(steps, dtype=float), "clean": np.ones(count, dtype=bool) if clean is None else np.asarray(clean),
            "vo": np.zeros(count) if vo is None else np.asarray(vo), "vx": np.zeros(count) if vx is None else np.asarray(vx),
            "slope": np.zeros(count) if slope is None else np.asarray(slope)}


# ------------------------------------------------------------------------------
# Steps and pairs
# ------------------------------------------------------------------------------
def test_steps_are_the_later_output_less_the_earlier():
    steps = runs.output_steps([0.1, 0.3, 0.25])
    assert steps == pytest.approx([0.2, -0.05])


def test_a_pair_cancels_an_opposite_unit_error():
    # 0.1 mV of DAC mismatch adds in one half of the pair and subtracts in the other
    means = runs.pair_means([0.2e-3 + 0.1e-3, 0.2e-3 - 0.1e-3, -0.4 + 0.1e-3, -0.4 - 0.1e-3])
    assert means == pytest.approx([0.2e-3, -0.4])


def test_an_odd_number_of_steps_is_no_pair():
    with pytest.raises(MeasureError):
        runs.pair_means([1e-3, 2e-3, 3e-3])


def test_a_missing_or_garbled_output_fails():
    with pytest.raises(MeasureError):
        runs.output_steps([0.1])
    with pytest.raises(MeasureError):
        runs.output_steps([0.1, float("nan"), 0.2])
    with pytest.raises(MeasureError):
        runs.output_steps(["0.1", "volts"])
    with pytest.raises(MeasureError):
        runs.pair_means(None)


# ------------------------------------------------------------------------------
# Gain, offset and trim
# ------------------------------------------------------------------------------
def test_a1_is_the_slope_of_step_against_level():
    levels = np.array(runs.LEVELS)
    a1, intercept = runs.fit_a1(levels, 0.498 * levels - 150e-6)
    assert a1 == pytest.approx(0.498, rel=1e-9)
    assert intercept == pytest.approx(-150e-6, abs=1e-12)


def test_a1_needs_two_levels_and_a_sampling_gain():
    with pytest.raises(MeasureError):
        runs.fit_a1([0.4, 0.4], [0.2, 0.2])
    with pytest.raises(MeasureError):
        runs.fit_a1([0.4, -0.4], [0.2])
    with pytest.raises(MeasureError):
        runs.fit_a1([0.4, -0.4], [-0.2, 0.2])


def test_the_offset_is_the_input_that_gives_the_same_step():
    # -170 uV a cycle at zero input is -340 uV at the input
    assert runs.input_offset([-120e-6, -220e-6], A1) == pytest.approx(-340e-6, abs=1e-12)


def test_trim_steps_keep_their_sign_and_take_out_the_reference():
    reference = -120e-6
    bits = [reference + 0.3e-3, reference + 0.6e-3, reference + 1.2e-3, reference + 2.4e-3, reference - 4.8e-3]
    steps = runs.trim_bit_steps(reference, bits, A1)
    assert steps == pytest.approx([0.6e-3, 1.2e-3, 2.4e-3, 4.8e-3, -9.6e-3], abs=1e-12)


def test_offset_and_trim_figures_from_whole_sections():
    offset = part([-120e-6, -220e-6])
    trim = part(-120e-6 + np.array([0, 0.3e-3, 0.6e-3, 1.2e-3, 2.4e-3, -4.8e-3]))
    figures = runs.offset_trim_figures(offset, trim, A1)
    assert figures["offset"] == pytest.approx(-340e-6, abs=1e-12)
    assert figures["trim"][1] == pytest.approx(0.6e-3, abs=1e-12)
    assert figures["trim"][-16] == pytest.approx(-9.6e-3, abs=1e-12)
    with pytest.raises(MeasureError):
        runs.offset_trim_figures(offset, part(trim["steps"][:4]), A1)
    with pytest.raises(MeasureError):
        runs.offset_trim_figures(offset, trim, float("nan"))


def test_a1_from_the_zero_pair_and_the_gain_pairs():
    offset = part([10e-6, 30e-6])
    # each held pair ends with a hold cycle whose step (here 1 mV) is left out
    gain = part([step for level in runs.GAIN_LEVELS for step in (0.49 * level + 20e-6,) * 2 + (1e-3,)])
    assert runs.gain_figures(offset, gain) == pytest.approx(0.49, rel=1e-9)


def test_held_pairs_keep_their_input_through_the_hold_cycle():
    section = runs.level_section()
    assert len(section) == 1 + 3 * len(runs.LEVELS)
    for index, level in enumerate(runs.LEVELS):
        low, high, hold = section[1 + 3 * index:4 + 3 * index]
        assert low["vin"] == high["vin"] == hold["vin"] == level
        assert (low["sel"], high["sel"]) == (runs.LOW, runs.HIGH)
        # the hold code feeds back the level itself, so the output does not move
        units = sum(runs.sel_levels(hold["sel"]))
        assert (2 * units / 8 - 1) * 0.8 == pytest.approx(level)


# ------------------------------------------------------------------------------
# Levels and supply
# ------------------------------------------------------------------------------
def test_level_figures_pair_each_level_and_fit_a1():
    levels = np.array(runs.LEVELS)
    steps = [-0.4]
    for level in levels:
        # DAC mismatch of +-50 uV, and a hold cycle that gives 7 uV
        steps += [0.499 * level + 50e-6, 0.499 * level - 50e-6, 7e-6]
    vo = held(steps, 0.0)[:-1]
    figures = runs.level_figures(part(steps, vo=vo, vx=-vo / 3000), part([0.8], slope=[29.5]))
    assert figures["steps"] == pytest.approx(list(0.499 * levels), abs=1e-12)
    assert figures["a1"] == pytest.approx(0.499, rel=1e-9)
    assert figures["slew"] == pytest.approx(29.5)
    # the +0.8 V pair starts from the preamble's -0.4 V
    assert figures["vo"][0] == pytest.approx([-0.4, -0.4 + 0.3992 + 50e-6], abs=1e-9)
    assert figures["vx"][0][0] == pytest.approx(0.4 / 3000, rel=1e-9)
    # the -0.8 V pair starts after the first pair and its hold cycle
    assert figures["vo"][1][0] == pytest.approx(-0.4 + 2 * 0.3992 + 7e-6, abs=1e-9)
    with pytest.raises(MeasureError):
        runs.level_figures(part(steps[:-1], vo=vo[:-1], vx=vo[:-1]), part([0.8], slope=[29.5]))


def test_supply_sensitivity_is_signed_per_volt():
    size = 2 * runs.SUPPLY_PAIRS
    # offsets of +100 uV at +20 mV and -60 uV at -20 mV, as output steps, and
    # 5 mV in each cycle that is left out
    steps = [5e-3] + [A1 * 100e-6] * size + [5e-3] + [A1 * -60e-6] * size + [5e-3]
    figures = runs.supply_figures(part(steps), A1)
    assert figures["offset_high"] == pytest.approx(100e-6, abs=1e-12)
    assert figures["offset_low"] == pytest.approx(-60e-6, abs=1e-12)
    assert figures["sensitivity"] == pytest.approx(160e-6 / 0.04, rel=1e-9)
    assert runs.sensitivity(-60e-6, 100e-6, 0.04) == pytest.approx(-4e-3, rel=1e-9)


def test_a_short_supply_section_or_no_swing_fails():
    with pytest.raises(MeasureError):
        runs.supply_figures(part([1e-6] * 6), A1)
    with pytest.raises(MeasureError):
        runs.sensitivity(1e-6, 0.0, 0.0)


# ------------------------------------------------------------------------------
# Steps that the next cycle's changes reach
# ------------------------------------------------------------------------------
def test_a_step_is_clean_only_when_the_next_cycle_keeps_input_and_supply():
    schedule = [{"vin": 0.0}, {"vin": 0.0, "sel": "11110000", "trim": 3}, {"vin": 0.4}, {"vin": 0.4, "avdd": 0.02}, {"avdd": 0.02}]
    assert runs.settled(schedule) == [True, False, False, False, True]


def integrator(schedule, a1=0.4995, offset=-460e-6, trim_unit=0.6e-3, supply=2e-3, mismatch=110e-6,
               feedthrough=1.4e-4, ramp=4e-6):
    """Held outputs of a made-up int1 over a schedule.

    Each step is a1 (vin + offset - dac) plus the trim and supply terms and a
    unit error of opposite sign in the two halves of a pair. The next cycle's
    input and AVDD reach the read that ends a step through the feedthrough and
    ramp terms, which the figures must leave out.
    """
    entries = runs.checked(schedule)
    vo = [0.0]
    for index, cycle in enumerate(entries):
        units = runs.sel_levels(cycle["sel"])
        dac = (2 * sum(units) / 8 - 1) * 0.8
        step = a1 * (cycle["vin"] + offset + supply * cycle["avdd"] - dac + trim_unit * cycle["trim"])
        step += mismatch if cycle["sel"] == runs.LOW else -mismatch if cycle["sel"] == runs.HIGH else 0.0
        if index + 1 < len(entries):
            step += feedthrough * (entries[index + 1]["vin"] - cycle["vin"])
            step += ramp * (entries[index + 1]["avdd"] != cycle["avdd"])
        vo.append(vo[-1] + step)
    count = len(entries)
    return {"vo": vo, "vx": [-value / 3000 for value in vo[1:]], "slope": [30.0] * count}


def test_the_shared_run_gives_back_what_the_integrator_was_made_of():
    schedule = [cycle for _, section in runs.SHARED for cycle in section]
    figures = runs.shared_figures(runs.split(runs.SHARED, integrator(schedule)))
    assert figures["linearity"]["a1"] == pytest.approx(0.4995, rel=1e-9)
    assert figures["offset_trim"]["offset"] == pytest.approx(-460e-6, abs=1e-10)
    for weight, step in figures["offset_trim"]["trim"].items():
        assert step == pytest.approx(0.6e-3 * weight, abs=1e-10)
    assert figures["supply"]["sensitivity"] == pytest.approx(2e-3, rel=1e-6)
    assert figures["supply"]["offset_high"] == pytest.approx(-460e-6 + 2e-3 * 0.02, abs=1e-10)
    assert figures["linearity"]["steps"] == pytest.approx([0.4995 * (level - 460e-6) for level in runs.LEVELS], abs=1e-10)
    assert figures["linearity"]["slew"] == 30.0


def parts_of(sections):
    return runs.split(sections, integrator([cycle for _, section in sections for cycle in section]))


def test_offset_and_trim_alone_measure_their_own_a1():
    parts = parts_of([("settle", runs.pair()), ("gain", runs.gain_section()), ("offset", runs.pair()),
                      ("trim", runs.trim_section())])
    a1 = runs.gain_figures(parts["offset"], parts["gain"])
    figures = runs.offset_trim_figures(parts["offset"], parts["trim"], a1)
    assert a1 == pytest.approx(0.4995, rel=1e-9)
    assert figures["offset"] == pytest.approx(-460e-6, abs=1e-10)
    assert figures["trim"][-16] == pytest.approx(-9.6e-3, abs=1e-10)


def test_supply_sensitivity_alone_measures_its_own_a1():
    parts = parts_of([("settle", runs.pair()), ("gain", runs.gain_section()), ("offset", runs.pair()),
                      ("supply", runs.supply_section())])
    figures = runs.supply_figures(parts["supply"], runs.gain_figures(parts["offset"], parts["gain"]))
    assert figures["sensitivity"] == pytest.approx(2e-3, rel=1e-6)


def test_supply_pairs_that_end_the_run_need_no_cycle_after_them():
    sections = [("settle", runs.pair()), ("supply", runs.supply_section(trail=False))]
    assert len(sections[1][1]) == len(runs.supply_section()) - 1
    figures = runs.supply_figures(parts_of(sections)["supply"], 0.4995)
    assert figures["sensitivity"] == pytest.approx(2e-3, rel=1e-6)
    assert figures["offset_low"] == pytest.approx(-460e-6 - 2e-3 * 0.02, abs=1e-10)
    # followed by another input, the last pair's step takes in the change
    sections.append(("next", [{"vin": 0.4}]))
    with pytest.raises(MeasureError):
        runs.supply_figures(parts_of(sections)["supply"], 0.4995)


def test_a_run_whose_length_differs_from_the_schedule_fails():
    result = integrator([cycle for _, section in runs.SHARED for cycle in section])
    result["vo"] = result["vo"][:-1]
    with pytest.raises(MeasureError):
        runs.split(runs.SHARED, result)


def test_a_used_step_that_the_next_input_reaches_fails():
    clean = np.ones(len(runs.trim_section()), dtype=bool)
    clean[-1] = False
    with pytest.raises(MeasureError):
        runs.offset_trim_figures(part([0.0, 0.0]), part(np.zeros(clean.size), clean=clean), A1)
    with pytest.raises(MeasureError):
        runs.offset_trim_figures(part([0.0, 0.0]), {"steps": np.zeros(clean.size)}, A1)


# ------------------------------------------------------------------------------
# Schedules and codes
# ------------------------------------------------------------------------------
def test_codes_are_read_sel7_first_and_in_twos_complement():
    assert runs.sel_levels("00001111") == [1, 1, 1, 1, 0, 0, 0, 0]
    assert runs.sel_levels(0xF0) == [0, 0, 0, 0, 1, 1, 1, 1]
    assert runs.trim_levels(-16) == [0, 0, 0, 0, 1]
    assert runs.trim_levels(5) == [1, 0, 1, 0, 0]
    for bad in ("0000111", "0000111x", 256, True):
        with pytest.raises(MeasureError):
            runs.sel_levels(bad)
    for bad in (16, -17, 1.5, "1"):
        with pytest.raises(MeasureError):
            runs.trim_levels(bad)


def test_a_bad_schedule_fails_before_any_simulation():
    for schedule in ([], [{"vin": "high"}], [{"vin": 0, "gain": 2}], [{"avdd": float("inf")}], ["cycle"]):
        with pytest.raises(MeasureError):
            runs.checked(schedule)


def test_sources_change_at_their_own_point_of_the_cycle():
    lines = runs.sources(runs.checked([{"vin": 0.0}, {"vin": 0.8, "sel": "11110000", "trim": 1}]))
    inputs = next(line for line in lines if line.startswith("vinp "))
    times = [float(word) for word in inputs[inputs.index("(") + 1:-1].split()[0::2]]
    assert times[1] == pytest.approx(runs.start(1) - runs.PERIOD / 4)
    sel = next(line for line in lines if line.startswith("vsel0 "))
    assert float(sel[sel.index("(") + 1:-1].split()[2]) == pytest.approx(runs.start(1) + runs.SEL_AT)
    assert runs.HOLD_AT < runs.SEL_AT and runs.TRIM_AT + runs.EDGE < runs.HOLD_AT


# ------------------------------------------------------------------------------
# Virtual-ground table
# ------------------------------------------------------------------------------
def test_the_table_must_fall_as_the_output_rises():
    vo = np.linspace(-0.6, 0.6, 25)
    table = runs.monotonic(vo, 50e-6 - vo / 3200)
    assert table[1][0] == pytest.approx(50e-6 + 0.6 / 3200)
    assert runs.dc_gain(*table) == pytest.approx(3200, rel=1e-9)
    with pytest.raises(MeasureError):
        runs.monotonic(vo, 50e-6 + vo / 3200)
    with pytest.raises(MeasureError):
        runs.monotonic(vo[::-1], 50e-6 + vo[::-1] / 3200)
    with pytest.raises(MeasureError):
        runs.monotonic(vo, (50e-6 - vo / 3200)[:-1])


def test_the_slew_rate_leaves_out_the_kick_against_the_step():
    # 0.3 V down in 2 ns at the start of phase 2, then up at 30 V/us
    time = np.array([0, 10, 12, 20, 50]) * 1e-9
    vo = np.array([0.0, 0.0, -0.3, -0.06, 0.84])
    assert runs.steepest(time, vo, +1) == pytest.approx(30.0)
    assert runs.steepest(time, vo, -1) == pytest.approx(150.0)


# ------------------------------------------------------------------------------
# Nulled levels and tracking memory
# ------------------------------------------------------------------------------
UNITS = np.array([0.5231, 0.5226, 0.5229, 0.5219, 0.5233, 0.5224, 0.5228, 0.5222]) * 1e-12
CAPS = {"c1_netlist": list(UNITS), "ci1": 8.36e-12, "cp1": 0.6e-12, "ctrim": 0.78e-12}
TABLE = (list(np.round(np.arange(-1.0, 1.01, 0.1), 6)), list(30e-6 - np.round(np.arange(-1.0, 1.01, 0.1), 6) / 3300
                                                               - 4e-5 * np.round(np.arange(-1.0, 1.01, 0.1), 6) ** 3))


def made_up_int1(schedule, sampled, eps, caps=CAPS, table=TABLE):
    """Held outputs of a made-up int1 that follows the model's equations: each unit samples
    sampled(vin) plus eps(vin) of its previous reference less the input, and ota1's
    virtual-ground error enters as the model adds it. eps may give one value for each
    unit, as an array."""
    units = np.asarray(caps["c1_netlist"])
    ci, cp, ct = caps["ci1"], caps["cp1"], caps["ctrim"]
    cs = units.sum()

    def error(value):
        return np.interp(value, *table) - np.interp(0.0, *table)

    vo, previous = [0.0], 2 * np.array(runs.sel_levels(runs.LOW)) - 1
    for cycle in runs.checked(schedule):
        signs = 2 * np.array(runs.sel_levels(cycle["sel"])) - 1
        level = cycle["vin"]
        plates = sampled(level) + eps(level) * (previous * 0.8 - level)
        charge = float(np.dot(units, plates - signs * 0.8))
        start = vo[-1]
        target = start + charge / ci
        for _ in range(30):
            target = start + (charge + (ci + cp + cs + ct) * error(target) - (ci + cp) * error(start)) / ci
        vo.append(target)
        previous = signs
    count = len(schedule)
    return {"vo": vo, "vx": [0.0] * count, "slope": [30.0] * count, "clean": [True] * count}


def test_null_levels_pair_the_zero_code_and_count_clean_cycles():
    section = runs.null_section()
    chosen, slewing = runs.null_cycles()
    assert len(chosen) == len(runs.NULL_LEVELS) == 9
    halves = []
    for level, cycles in zip(runs.NULL_LEVELS, chosen):
        # each counted cycle and the one before it hold the level, so no input change reaches it
        assert all(section[index]["vin"] == section[index - 1]["vin"] == level for index in cycles)
        # the pair: 11110000 after 00001111 and 00001111 after 11110000, in either order
        pair = [(section[index - 1]["sel"], section[index]["sel"]) for index in cycles[-2:]]
        assert sorted(pair) == [(runs.LOW, runs.HIGH), (runs.HIGH, runs.LOW)]
        # the memory cycle is on the code of the pair's last cycle, after all units on one reference
        assert section[cycles[0]]["sel"] == section[cycles[-1]]["sel"]
        assert section[cycles[0] - 1]["sel"] in (runs.EMPTY, runs.FULL)
        halves.append(runs.memory_half(section[cycles[0] - 1]["sel"], section[cycles[-1] - 1]["sel"]))
    # the halves alternate along the levels
    assert halves == ["sel0_3", "sel4_7"] * 4 + ["sel0_3"]
    # the slew cycle takes up +0.8 V on the empty code
    assert section[slewing] == {"vin": 0.8, "sel": runs.EMPTY}


def test_the_null_section_keeps_the_output_within_a_volt():
    # steps of a1 (vin - dac) from zero
    output, outputs = 0.0, []
    for cycle in runs.null_section():
        output += 0.5 * (cycle["vin"] - 0.8 * (2 * runs.sel_levels(cycle["sel"]).count(1) / 8 - 1))
        outputs.append(output)
    assert max(abs(value) for value in outputs) <= 1.0 + 1e-9


def test_a_memory_half_must_be_one_half():
    assert runs.memory_half(runs.EMPTY, runs.LOW) == "sel0_3"
    assert runs.memory_half(runs.FULL, runs.LOW) == "sel4_7"
    with pytest.raises(MeasureError):
        runs.memory_half(runs.FULL, runs.EMPTY)


def test_level_codes_count_units_from_sel0():
    assert runs.level_code(-0.8) == runs.EMPTY
    assert runs.level_code(-0.6) == "00000001"
    assert runs.level_code(0.0) == runs.LOW
    assert runs.level_code(0.8) == "11111111"
    for bad in (0.1, 1.0, -1.0):
        with pytest.raises(MeasureError):
            runs.level_code(bad)


def test_null_figures_give_back_the_sampled_input_and_its_memory():
    def sampled(v):
        return -350e-6 + v + 40e-6 * v ** 2 - 3e-5 * v ** 3

    # SEL4 to SEL7 remember three times what SEL0 to SEL3 do
    def eps(v):
        share = 1e-3 - 0.5e-3 * v + 1e-3 * v ** 2
        return share * np.array([0.5] * 4 + [1.5] * 4)

    section = runs.null_section()
    parts = runs.split([("null", section)], made_up_int1(section, sampled, eps))
    figures = runs.null_figures(parts["null"], CAPS, TABLE)
    assert figures["levels"] == list(runs.NULL_LEVELS)
    assert figures["sampled"] == pytest.approx([sampled(v) for v in runs.NULL_LEVELS], abs=1e-7)
    assert figures["memory"] == pytest.approx([eps(v).mean() for v in runs.NULL_LEVELS], abs=2e-7)
    low_levels, low = figures["halves"]["sel0_3"]
    high_levels, high = figures["halves"]["sel4_7"]
    assert low_levels == [-0.8, -0.4, 0.0, 0.4, 0.8] and high_levels == [-0.6, -0.2, 0.2, 0.6]
    assert low == pytest.approx([eps(v)[0] for v in low_levels], abs=2e-7)
    assert high == pytest.approx([eps(v)[7] for v in high_levels], abs=2e-7)
    assert figures["slew"] == 30.0


def test_null_figures_need_the_virtual_ground_but_not_the_units():
    # Without ota1's error the output levels of the counted cycles, which
    # differ by up to 2 V, would read as tens of microvolts of sampling error.
    def sampled(v):
        return v

    def eps(v):
        return 1e-3

    section = runs.null_section()
    parts = runs.split([("null", section)], made_up_int1(section, sampled, eps))
    flat = (TABLE[0], [0.0] * len(TABLE[0]))
    wrong = runs.null_figures(parts["null"], CAPS, flat)
    assert max(abs(value - level) for value, level in zip(wrong["sampled"], runs.NULL_LEVELS)) > 10e-6
    # the pairs cancel unit errors of 0.1 %, which the figures are not told of
    equal = dict(CAPS, c1_netlist=[float(np.mean(UNITS))] * 8)
    found = runs.null_figures(parts["null"], equal, TABLE)
    assert found["sampled"] == pytest.approx(list(runs.NULL_LEVELS), abs=1e-7)
    assert found["memory"] == pytest.approx([1e-3] * 9, abs=5e-7)


def test_null_figures_fail_on_a_short_or_moved_run():
    section = runs.null_section()
    result = made_up_int1(section, lambda v: v, lambda v: 0.0)
    with pytest.raises(MeasureError):
        runs.split([("null", section)], dict(result, vo=result["vo"][:-1]))
    moved = dict(result, clean=[True] * (len(section) - 1) + [False])
    with pytest.raises(MeasureError):
        runs.null_figures(runs.split([("null", section)], moved)["null"], CAPS, TABLE)
    parts = runs.split([("null", section)], result)
    with pytest.raises(MeasureError):
        runs.null_figures(dict(parts["null"], sel=None), CAPS, TABLE)
    with pytest.raises(MeasureError):
        runs.null_figures(parts["null"], dict(CAPS, c1_netlist=list(UNITS[:7])), TABLE)


def test_early_inputs_change_after_the_read_that_ends_the_step_before():
    lines = runs.sources(runs.checked([{"vin": 0.0}, {"vin": 0.4}]), runs.EARLY_INPUT_AT)
    inputs = next(line for line in lines if line.startswith("vinp "))
    times = [float(word) for word in inputs[inputs.index("(") + 1:-1].split()[0::2]]
    assert times[1] == pytest.approx(runs.start(1))
    # the read 2 ns before the edge comes before the change, late in the phase 2 that ends the step
    assert runs.END_AT < runs.EARLY_INPUT_AT
    assert runs.PERIOD + runs.END_AT > runs.HALF
