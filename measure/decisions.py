# ==============================================================================
# decisions.py    quantizer decisions of a loop run against their inputs
# ==============================================================================
import os

import numpy as np

from .dc_bench import rising_edges
from .waves import MeasureError, column, read_table

# int2 thresholds from the ladder's tap pairs 16 +- m, m = 1, 3, 5, 7
THRESHOLDS = 0.05 * np.array([-7, -5, -3, -1, 1, 3, 5, 7])

# Inputs this close to a threshold are left out, since comparator offset and
# kickback make either decision right there.
MARGIN = 0.01


def strobe_inputs(table, supply, start, period, cycles):
    """int2's differential output at the rise of P1 in each cycle, and the cycle of each.

    A cycle runs from start + n period, and its strobe is the first rise of P1
    through half the supply after that.
    """
    edges = rising_edges(column(table, "time"), column(table, "v(xdut.p1)"), supply / 2)
    index = np.floor((edges - start) / period).astype(int)
    keep = (index >= 0) & (index < cycles)
    edges, index = edges[keep], index[keep]
    if edges.size == 0:
        raise MeasureError("P1 never rises inside the record")
    if np.any(np.diff(index) != 1):
        raise MeasureError("P1 rises other than once a cycle")
    time = column(table, "time")
    difference = np.interp(edges, time, column(table, "v(xdut.out2p)") - column(table, "v(xdut.out2n)"))
    return index, difference


def wrong_decisions(codes, inputs, thresholds=THRESHOLDS, margin=MARGIN):
    """Codes that differ from the count of thresholds below their input, and the number of codes judged.

    A code whose input lies within margin of any threshold is not judged.
    """
    codes = np.asarray(codes)
    inputs = np.asarray(inputs, dtype=float)
    if codes.shape != inputs.shape or codes.ndim != 1 or codes.size == 0:
        raise MeasureError("each decision needs one code and one input")
    if not np.all(np.isfinite(inputs)):
        raise MeasureError("an input is not finite")
    expected = np.sum(inputs[:, None] > thresholds[None, :], axis=1)
    judged = np.min(np.abs(inputs[:, None] - thresholds[None, :]), axis=1) >= margin
    return int(np.count_nonzero((codes != expected) & judged)), int(np.count_nonzero(judged))


def run_decisions(folder, codes, start, period, supply, settle):
    """Wrong and judged decisions of a loop run from its strobes.txt, codes[n] being cycle n's DOUT."""
    codes = np.asarray(codes)
    table = read_table(os.path.join(folder, "strobes.txt"))
    index, inputs = strobe_inputs(table, supply, start, period, codes.size)
    keep = index >= settle
    if not np.any(keep):
        raise MeasureError(f"no strobe after the {settle} settling cycles")
    return wrong_decisions(codes[index[keep]], inputs[keep])
