# ==============================================================================
# cmfb_bench.py    settling of both common-mode loops after a step
# ==============================================================================
import os

import numpy as np

from .bitstream import arguments, main
from .startup_bench import HOLD_PHASE, settle_cycles
from .waves import MeasureError, cycle_times, figure, read_table, sample

# the final value is the mean of the last cycles of the record
FINAL_CYCLES = 5


def recovery(common_mode, step, fraction):
    """Cycles until the common mode stays within fraction of the step of its final value, and that final value."""
    common_mode = np.asarray(common_mode, dtype=float)
    if common_mode.size <= 2 * FINAL_CYCLES:
        raise MeasureError(f"{common_mode.size} cycles are too few to find a final value")
    if step == 0:
        raise MeasureError("the step is zero")
    final = float(np.mean(common_mode[-FINAL_CYCLES:]))
    return settle_cycles([common_mode], final, abs(step) * fraction), final


def run():
    options = arguments("common-mode step recovery", [("--step", float, 0.1), ("--fraction", float, 0.02), ("--vcm", float, 0.9)])
    table = read_table(os.path.join(options.folder, "outputs.txt"))
    times = cycle_times(options.tstart, 1 / options.fclk, options.cycles, HOLD_PHASE)
    for stage in (1, 2):
        mode = (sample(table, f"v(xdut.out{stage}p)", times) + sample(table, f"v(xdut.out{stage}n)", times)) / 2
        cycles, final = recovery(mode, options.step, options.fraction)
        yield figure(f"cmfb{stage}_settle_cycles", cycles)
        yield figure(f"cmfb{stage}_final_mv", round(1e3 * (final - options.vcm), 3))


if __name__ == "__main__":
    main(run)
