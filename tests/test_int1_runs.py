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


def test_the_null_section_must_be_followed_at_its_last_level():
    section = runs.null_section()
    assert section[-1]["vin"] == runs.NULL_LEVELS[-1]
    last = runs.null_cycles()[-1][-1]
    assert last == len(section) - 1
    steps = np.zeros(len(section) + 1)
    kept = runs.split([("null", section), ("slew", runs.slew_section())],
                      {"vo": held(steps), "vx": np.zeros(steps.size), "slope": np.zeros(steps.size)})
    assert runs.null_figures(kept["null"], kept["slew"])["steps"] == pytest.approx([0.0] * len(runs.NULL_LEVELS))
    moved = runs.split([("null", section), ("next", [{"vin": 0.0}])],
                       {"vo": held(steps), "vx": np.zeros(steps.size), "slope": np.zeros(steps.size)})
    with pytest.raises(MeasureError):
        runs.null_figures(moved["null"], moved["next"])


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


def test_null_levels_feed_back_their_own_value_from_every_unit():
    from model.int1_runs import NULL_LEVELS, NULL_PATTERNS, null_cycles, null_section, sel_levels, settled

    section = null_section()
    clean = settled(section)
    for level, cycles in zip(NULL_LEVELS, null_cycles()):
        # every counted cycle keeps its level and its step is free of the next change
        assert all(section[index]["vin"] == level and clean[index] for index in cycles)
        # each unit averages to level / 0.8 over the rotation, so unit mismatch cancels
        signs = np.array([[2 * bit - 1 for bit in sel_levels(section[index]["sel"])] for index in cycles])
        assert np.allclose(signs.mean(axis=0), level / 0.8)
        assert len(cycles) == len(NULL_PATTERNS[level])
