# ==============================================================================
# test_int2_runs.py    tests of the int2 block-run arithmetic
# ==============================================================================
import numpy as np
import pytest

from measure.waves import MeasureError
from model import int1_runs, int2_runs as runs

UNITS = np.array([1.0003, 0.9998, 1.0001, 0.9996, 1.0004, 0.9999, 1.0002, 0.9997]) * 1e-13
CAPS  = {"c2": list(UNITS), "ci2": 0.8e-12}
GAIN  = 2700.0

# the clock generator's edges at tt, in seconds
EDGES = {"integrate": 374.4e-9, "clk_p1": 17.0e-9, "width1": 379.7e-9, "clk_p2": 17.3e-9, "gap21": 11.1e-9,
         "lag1r": 4.9e-9, "lag1f": 4.8e-9, "lag2r": 4.9e-9, "lag2f": 4.7e-9}


def made_up_int2(schedule, sampled, caps=CAPS, gain=GAIN):
    """Held outputs of a made-up int2 that follows the model's finite-gain integrator."""
    units, ci2 = np.asarray(caps["c2"]), caps["ci2"]
    cs2 = units.sum()
    vo = [0.01]
    for cycle in runs.checked(schedule):
        signs = 2 * np.array(runs.th_levels(cycle["th"])) - 1
        charge = float(np.dot(units, sampled(cycle["vin"]) - signs * 0.8))
        vo.append((vo[-1] * (1 + 1 / gain) + charge / ci2) / (1 + (1 + cs2 / ci2) / gain))
    return vo


def test_null_figures_give_back_the_sampled_input():
    def sampled(v):
        return 40e-6 + v - 18e-6 * v + 25e-6 * v ** 3

    figures = runs.null_figures(made_up_int2(runs.null_section(), sampled), CAPS, GAIN)
    assert figures["levels"] == list(runs.NULL_LEVELS)
    assert figures["sampled"] == pytest.approx([sampled(v) for v in runs.NULL_LEVELS], abs=1e-10)


def test_null_figures_need_the_gain_and_the_units():
    vo = made_up_int2(runs.null_section(), lambda v: v)
    # a gain taken a thousand times higher leaves the leak of the held output in the figures
    leaky = runs.null_figures(vo, CAPS, GAIN * 1000)
    clean = runs.null_figures(vo, CAPS, GAIN)
    assert clean["sampled"] == pytest.approx(list(runs.NULL_LEVELS), abs=1e-10)
    assert max(abs(a - b) for a, b in zip(leaky["sampled"], clean["sampled"])) > 1e-6
    equal = dict(CAPS, c2=[float(UNITS.mean())] * 8)
    assert max(abs(a - b) for a, b in zip(runs.null_figures(vo, equal, GAIN)["sampled"], runs.NULL_LEVELS)) > 10e-6


def test_null_figures_fail_on_a_short_or_garbled_run():
    vo = made_up_int2(runs.null_section(), lambda v: v)
    with pytest.raises(MeasureError):
        runs.null_figures(vo[:-1], CAPS, GAIN)
    with pytest.raises(MeasureError):
        runs.null_figures(vo[:5] + [float("nan")] + vo[6:], CAPS, GAIN)
    with pytest.raises(MeasureError):
        runs.null_figures(vo, CAPS, 0.5)
    with pytest.raises(MeasureError):
        runs.null_figures(vo, dict(CAPS, c2=list(UNITS[:6])), GAIN)


def test_each_counted_cycle_keeps_the_input_and_code_of_its_level():
    section = runs.null_section()
    for level, index in zip(runs.NULL_LEVELS, runs.null_cycles()):
        assert section[index]["vin"] == section[index - 1]["vin"] == level
        assert (2 * section[index]["th"] / 8 - 1) * 0.8 == pytest.approx(level)


def test_thermometer_codes_and_bad_schedules():
    assert runs.th_levels(3) == [1, 1, 1, 0, 0, 0, 0, 0]
    assert runs.level_units(-0.8) == 0 and runs.level_units(0.8) == 8
    for bad in (9, -1, 2.0, True):
        with pytest.raises(MeasureError):
            runs.th_levels(bad)
    for schedule in ([], [{"vin": 0.0}], [{"vin": 2.0, "th": 4}], [{"vin": "x", "th": 4}], [{"vin": 0.0, "th": 4, "sel": 1}]):
        with pytest.raises(MeasureError):
            runs.checked(schedule)


# ------------------------------------------------------------------------------
# Phases at the clock generator's edges
# ------------------------------------------------------------------------------
def crossings(line):
    """Times at which a pulse source crosses half its swing in its first period, rising then falling."""
    words = line[line.index("(") + 1:line.index(")")].split()
    first, _, delay, rise, fall, width, _ = words
    up = first == "0"
    times = [float(delay) + float(rise) / 2, float(delay) + float(rise) + float(width) + float(fall) / 2]
    return times if up else times[::-1]


def test_phases_follow_the_clock_generator_edges():
    lines = {line.split()[0]: line for line in runs.phase_sources(EDGES)}
    clock = int1_runs.TSTART + int1_runs.EDGE
    p1_rise, p1_fall = (time - clock for time in crossings(lines["vp1"]))
    assert p1_rise == pytest.approx(17.0e-9, abs=1e-12)
    assert p1_fall - p1_rise == pytest.approx(379.7e-9, abs=1e-12)
    p1d_rise, _ = (time - clock for time in crossings(lines["vp1d"]))
    assert p1d_rise - p1_rise == pytest.approx(4.9e-9, abs=1e-12)
    # phase 2 starts high, falls 11.1 ns before phase 1 rises, and rises 17.3 ns after the clock's fall
    p2_rise, p2_fall = (time - clock for time in crossings(lines["vp2"]))
    assert p2_fall == pytest.approx(17.0e-9 - 11.1e-9, abs=1e-12)
    assert p2_rise == pytest.approx(int1_runs.HALF + 17.3e-9, abs=1e-12)
    assert lines["vp2"].split()[3] == "pulse({vdd}" and lines["vp2b"].split()[3] == "pulse(0"
    # the delayed copy of phase 2 rises and falls after it
    p2d_rise, p2d_fall = (time - clock for time in crossings(lines["vp2d"]))
    assert p2d_rise - p2_rise == pytest.approx(4.9e-9, abs=1e-12)
    assert p2d_fall - p2_fall == pytest.approx(4.7e-9, abs=1e-12)


def test_overlapping_phases_fail():
    with pytest.raises(MeasureError):
        runs.phase_sources(dict(EDGES, width1=400e-9))
    with pytest.raises(MeasureError):
        runs.phase_sources(dict(EDGES, gap21=30e-9))
