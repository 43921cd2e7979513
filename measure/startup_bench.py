# ==============================================================================
# startup_bench.py    settling count of the startup bench
# ==============================================================================
import os

import numpy as np

from .bitstream import arguments, main, read_codes
from .dc_bench import FULL_SCALE
from .waves import MeasureError, cycle_times, dac_volts, figure, read_table, sample

# integrator outputs are read at the end of phase 1, while both integrators hold
HOLD_PHASE = 0.45

# ------------------------------------------------------------------------------
# Settling criteria
# ------------------------------------------------------------------------------
# int1 clips at 1 V differential, above its 0.82 V peak at -1 dBFS, and int2 (0.52 V) is held to the same
SWING = 1.0

# the startup row's window on each output common mode
COMMON_MODE_WINDOW = 0.02

# the dc_transfer row's limit on the DOUT mean, 1 % of full scale
MEAN_LIMIT = 0.01 * FULL_SCALE

# A triangular weight over 2 x 16 - 1 cycles cancels int1's state to first
# order, so a settled ideal loop keeps the mean within 1.5 mV of its input,
# where a plain mean would need 100 cycles for 4 mV.
MEAN_HALF = 16
MEAN_WEIGHTS = np.convolve(np.ones(MEAN_HALF), np.ones(MEAN_HALF)) / MEAN_HALF ** 2
MEAN_CYCLES = MEAN_WEIGHTS.size


def settled_from(inside):
    """Cycles until every later cycle is inside.

    A record whose last cycle is outside gives its own length plus one.
    """
    inside = np.asarray(inside, dtype=bool)
    if inside.ndim != 1 or inside.size == 0:
        raise MeasureError("no cycles after the ramp")
    if not inside[-1]:
        return inside.size + 1
    outside = np.flatnonzero(~inside)
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def settle_cycles(common_modes, target, window):
    """Cycles until every later sample of every common mode lies within the window of the target."""
    return settled_from(np.all(np.abs(np.asarray(common_modes, dtype=float) - target) <= window, axis=0))


def running_mean(volts, weights=MEAN_WEIGHTS):
    """Weighted mean of the DAC values over the window that starts at each cycle, for every whole window."""
    volts = np.asarray(volts, dtype=float)
    if volts.ndim != 1 or volts.size < weights.size:
        raise MeasureError(f"{volts.size} cycles hold no {weights.size}-cycle mean")
    return np.convolve(volts, weights[::-1], mode="valid")


def mean_inside(volts, applied, limit=MEAN_LIMIT):
    """Whether the running mean from each cycle on lies within limit of the input.

    Cycles too late for a whole window take the verdict of the last window,
    which covers them.
    """
    inside = np.abs(running_mean(volts) - applied) <= limit
    return np.r_[inside, np.full(MEAN_CYCLES - 1, inside[-1])]


def startup_counts(stages, volts, applied, vcm):
    """Cycles after the ramp until each criterion holds to the end of the record, and until all do.

    stages holds the positive and negative output of each integrator and volts
    the DAC value of DOUT, one sample a cycle.
    """
    outputs = np.asarray(stages, dtype=float)
    if outputs.ndim != 3 or outputs.shape[1] != 2:
        raise MeasureError("each integrator needs a positive and a negative output")
    differentials = outputs[:, 0] - outputs[:, 1]
    modes = (outputs[:, 0] + outputs[:, 1]) / 2
    inside = {
        "swing":       np.all(np.abs(differentials) <= SWING, axis=0),
        "common_mode": np.all(np.abs(modes - vcm) <= COMMON_MODE_WINDOW, axis=0),
        "mean":        mean_inside(volts, applied),
    }
    if len({flags.size for flags in inside.values()}) != 1:
        raise MeasureError("the outputs and DOUT cover different cycles")
    counts = {name: settled_from(flags) for name, flags in inside.items()}
    counts["all"] = settled_from(np.logical_and.reduce(list(inside.values())))
    return counts


def run():
    options = arguments("start-up settling", [("--tramp", float, 10e-6), ("--vcm", float, 0.9), ("--vdc", float, 0.0)])
    period = 1 / options.fclk
    first = int(np.ceil((options.tramp - options.tstart) / period))
    if first >= options.cycles:
        raise MeasureError(f"{options.cycles} cycles end within the ramp")

    # outputs at the hold, DOUT late in phase 2
    table = read_table(os.path.join(options.folder, "outputs.txt"))
    times = cycle_times(options.tstart + first * period, period, options.cycles - first, HOLD_PHASE)
    stages = [[sample(table, f"v(xdut.out{stage}{side})", times) for side in "pn"] for stage in (1, 2)]
    volts = dac_volts(read_codes(options, first))

    counts = startup_counts(stages, volts, options.vdc, options.vcm)
    yield figure("settle_cycles", counts["all"])
    yield figure("settle_cycles_swing", counts["swing"])
    yield figure("settle_cycles_common_mode", counts["common_mode"])
    yield figure("settle_cycles_mean", counts["mean"])
    yield figure("cycles_after_ramp", len(times))
    error = float(running_mean(volts)[-1] - options.vdc) / FULL_SCALE * 100
    yield figure("last_mean_error_pct", round(error, 4) + 0.0)


if __name__ == "__main__":
    main(run)
