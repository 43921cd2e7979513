# ==============================================================================
# common.py    block runs shared by the model benches
# ==============================================================================
import os

import numpy as np

from measure.waves import MeasureError

from . import blocks, int1_runs, params
from .ngspice import context

# tones on whole bins of a 2^16-cycle record
RECORD = 2 ** 16
BIN_HZ = params.FCLK / RECORD
TONE_HZ = 77 * BIN_HZ
RIPPLE_HZ = 51 * BIN_HZ
BAND_HZ = 10e3

# ladder design thresholds, V differential, for benches whose figure is a mean or a spur
IDEAL_THRESHOLDS = [0.1 * (k - 3.5) for k in range(8)]


def corner():
    """The run's folder, header and netlist, its temperature and its seed."""
    run = context()
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_TEMP is not set") from None
    seed = os.environ.get("SIGNOFF_SEED", "")
    return run, temp, int(seed) if seed.isdigit() else 0


def a1_of(caps):
    return sum(caps["c1"]) / caps["ci1"]


def loop_parameters(run, temp, seed, dynamics=True, noise=True):
    """The model's parameters from this corner's block runs, the figures of those runs, and
    int1's settled start at the corner's temperature for further transients.

    With dynamics, int1's sampled-charge table and slew come from its transient,
    each level balanced by the DAC so that only the sampling error moves the
    output, and the thresholds come from the quantizer bench. Without, the integrator is
    linear and never slews and the thresholds are the ladder's, which is right
    for figures that are a mean or a supply spur and saves the two runs.
    """
    caps = blocks.capacitors(run, blocks.unit_draw(run))
    ota = blocks.ota1(run)
    gain2 = blocks.ota2_gain(run)
    table, state = int1_runs.vx_table(run)
    table = params.ground_error(*table)
    figures = {"a1_netlist": a1_of(caps), "ota1_gain_db": ota["gain_db"]}
    if dynamics:
        found = int1_runs.sampled_levels(run, state=state)
        inputs, sampled, offset = params.charge_table(found["levels"], found["steps"], a1_of(caps))
        charge = (inputs, sampled)
        slew = found["slew"] * 1e6
        thresholds = blocks.thresholds(run)
        figures.update(slew_v_per_us=found["slew"], offset_uv=offset * 1e6)
        figures.update({f"charge_error_{index}_uv": (value - level) * 1e6 for index, (level, value) in enumerate(zip(*charge))})
        figures.update({f"threshold{index + 1}_mv": value * 1e3 for index, value in enumerate(thresholds)})
    else:
        charge, slew, offset, thresholds = ([-1.0, 1.0], [-1.0, 1.0]), 0.0, 0.0, IDEAL_THRESHOLDS
    values = params.assemble(caps, ota, gain2, thresholds, table, charge, slew, temp, offset=offset,
                             noise=noise, seed=seed + 1)
    return values, figures, state


def build(run, values, folder=None):
    folder = folder or run["dir"]
    params.write_svh(values, os.path.join(folder, "params.svh"))
    return params.compile_model(folder)
