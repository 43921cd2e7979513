# ==============================================================================
# startup_bench.py    settling count of the startup bench
# ==============================================================================
import os

import numpy as np

from .bitstream import arguments, main
from .waves import MeasureError, cycle_times, figure, read_table, sample

# common modes are read at the end of phase 1, while both integrators hold
HOLD_PHASE = 0.45


def settle_cycles(common_modes, target, window):
    """Cycles until every later sample of every common mode lies within the window of the target.

    A record that never settles gives its own length plus one.
    """
    inside = np.all(np.abs(np.asarray(common_modes, dtype=float) - target) <= window, axis=0)
    if inside.size == 0:
        raise MeasureError("no cycles after the ramp")
    if not inside[-1]:
        return inside.size + 1
    outside = np.flatnonzero(~inside)
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def run():
    options = arguments("start-up settling", [("--tramp", float, 10e-6), ("--vcm", float, 0.9), ("--window", float, 0.02)])
    table = read_table(os.path.join(options.folder, "outputs.txt"))
    period = 1 / options.fclk
    first = int(np.ceil((options.tramp - options.tstart) / period))
    times = cycle_times(options.tstart + first * period, period, options.cycles - first, HOLD_PHASE)
    modes = [(sample(table, f"v(xdut.out{stage}p)", times) + sample(table, f"v(xdut.out{stage}n)", times)) / 2 for stage in (1, 2)]
    yield figure("settle_cycles", settle_cycles(modes, options.vcm, options.window))
    yield figure("cycles_after_ramp", len(times))


if __name__ == "__main__":
    main(run)
