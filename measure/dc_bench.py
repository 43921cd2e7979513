# ==============================================================================
# dc_bench.py    bitstream mean error of the dcsteps bench
# ==============================================================================
import numpy as np

from .waves import MeasureError, column, sample

SETTLE = 20
FULL_SCALE = 0.8


def mean_error_pct(volts, applied, settle=SETTLE, full_scale=FULL_SCALE):
    """Mean of the DAC values after the settling cycles, less the applied input, in % of full scale."""
    window = np.asarray(volts, dtype=float)[settle:]
    if window.size == 0:
        raise MeasureError("no cycles after settling")
    return float(np.mean(window) - applied) / full_scale * 100


# ------------------------------------------------------------------------------
# Ladder taps at the strobes
# ------------------------------------------------------------------------------
UNITS = 32
TAPS = {2: "v(xdut.t2)", 4: "v(xdut.t4)", 9: "v(xdut.xquant.t9)", 11: "v(xdut.xquant.t11)",
        13: "v(xdut.xquant.t13)", 15: "v(xdut.xquant.t15)", 17: "v(xdut.xquant.t17)",
        19: "v(xdut.xquant.t19)", 21: "v(xdut.xquant.t21)", 23: "v(xdut.xquant.t23)"}


def rising_edges(time, values, level):
    """Times at which values rise through level, interpolated between points."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    below = values < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def tap_error_mv(table, strobe, vrefn, vrefp, supply, after):
    """Largest distance of a ladder tap from its divider value at the rising edges of strobe
    after the time after, in mV, and the tap that gives it."""
    edges = rising_edges(column(table, "time"), column(table, strobe), supply / 2)
    edges = edges[edges > after]
    if edges.size == 0:
        raise MeasureError(f"{strobe} has no rising edge after {after} s")
    worst, where = -1.0, None
    for tap, name in TAPS.items():
        ideal = vrefn + (vrefp - vrefn) * tap / UNITS
        error = float(np.max(np.abs(sample(table, name, edges) - ideal))) * 1e3
        if error > worst:
            worst, where = error, tap
    return worst, where


def reference_error_mv(table, strobe, vrefn, vrefp, supply, after):
    """Largest error of the differential reference that a comparator takes from its pair of taps,
    16 + m and 16 - m, at the rising edges of strobe after the time after, in mV."""
    edges = rising_edges(column(table, "time"), column(table, strobe), supply / 2)
    edges = edges[edges > after]
    if edges.size == 0:
        raise MeasureError(f"{strobe} has no rising edge after {after} s")
    worst = 0.0
    for step in (1, 3, 5, 7):
        upper, lower = TAPS[16 + step], TAPS[16 - step]
        ideal = (vrefp - vrefn) * 2 * step / UNITS
        difference = sample(table, upper, edges) - sample(table, lower, edges)
        worst = max(worst, float(np.max(np.abs(difference - ideal))) * 1e3)
    return worst
