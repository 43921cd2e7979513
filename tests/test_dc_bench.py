# ==============================================================================
# test_dc_bench.py    tests of the dcsteps bench's measures
# ==============================================================================
import numpy as np
import pytest

from measure.dc_bench import TAPS, UNITS, mean_error_pct, reference_error_mv, rising_edges, tap_error_mv
from measure.waves import MeasureError

PERIOD = 781.25e-9


def record(kicks, cycles=10, points=200):
    """P1 high in the first half of each cycle, and each tap at its divider value plus its kick,
    which decays within the cycle and has kicks[tap] volts left at the rising edge of P1."""
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    phase = (time % PERIOD) / PERIOD
    table = {"time": time, "v(xdut.p1)": np.where((phase > 0.01) & (phase < 0.49), 1.8, 0.0)}
    for tap, name in TAPS.items():
        table[name] = np.full_like(time, 0.5 + 0.8 * tap / UNITS) + kicks.get(tap, 0.0)
    return table


def test_rising_edges_fall_between_points():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    edges = rising_edges(time, np.array([0.0, 0.5, 1.5, 2.0]), 1.0)
    assert edges == pytest.approx([1.5])
    assert rising_edges(time, np.array([2.0, 1.0, 0.0, 0.0]), 1.0).size == 0


def test_tap_error_reads_the_kick_at_the_strobe():
    error, tap = tap_error_mv(record({15: 0.4e-3}), "v(xdut.p1)", 0.5, 1.3, 1.8, 0.0)
    assert error == pytest.approx(0.4, abs=1e-9)
    assert tap == 15


@pytest.mark.parametrize("kicks, tap", [({9: -0.7e-3, 23: 0.2e-3}, 9), ({9: 0.2e-3, 23: -0.7e-3}, 23)])
def test_tap_error_takes_the_worst_tap_in_either_order(kicks, tap):
    error, worst = tap_error_mv(record(kicks), "v(xdut.p1)", 0.5, 1.3, 1.8, 0.0)
    assert error == pytest.approx(0.7, abs=1e-9)
    assert worst == tap


def test_tap_error_uses_the_divider_of_the_references():
    # swapped references put every tap far from its value
    error, _ = tap_error_mv(record({}), "v(xdut.p1)", 1.3, 0.5, 1.8, 0.0)
    assert error > 100


def test_tap_error_fails_without_strobes_or_a_tap():
    table = record({})
    with pytest.raises(MeasureError):
        tap_error_mv(table, "v(xdut.p1)", 0.5, 1.3, 1.8, 1.0)
    del table["v(xdut.t2)"]
    with pytest.raises(MeasureError):
        tap_error_mv(table, "v(xdut.p1)", 0.5, 1.3, 1.8, 0.0)


def test_mean_error_counts_only_the_settled_cycles():
    volts = [0.8] * 20 + [0.2] * 100
    assert mean_error_pct(volts, 0.0) == pytest.approx(25.0)
    assert mean_error_pct(volts, 0.4) == pytest.approx(-25.0)
    with pytest.raises(MeasureError):
        mean_error_pct([0.1] * 20, 0.0)


def test_reference_error_ignores_a_kick_common_to_both_taps():
    common = {tap: 1.0e-3 for tap in TAPS}
    assert reference_error_mv(record(common), "v(xdut.p1)", 0.5, 1.3, 1.8, 0.0) == pytest.approx(0.0, abs=1e-9)
    one_sided = {17: 0.3e-3, 15: -0.2e-3}
    assert reference_error_mv(record(one_sided), "v(xdut.p1)", 0.5, 1.3, 1.8, 0.0) == pytest.approx(0.5, abs=1e-9)
    # the sign of the reference matters: the upper tap less the lower one
    assert reference_error_mv(record({23: 0.4e-3, 9: 0.4e-3}), "v(xdut.p1)", 0.5, 1.3, 1.8, 0.0) == pytest.approx(0.0, abs=1e-9)
