# ==============================================================================
# common.py    block runs shared by the model benches
# ==============================================================================
import os

import numpy as np

from measure.waves import MeasureError

from . import blocks, int1_runs, int2_runs, params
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
    int1's settled start at the corner's temperature for further transients."""
    values, figures, state, _ = loop_parts(run, temp, seed, dynamics, noise)
    return values, figures, state


def loop_parts(run, temp, seed, dynamics=True, noise=True):
    """As loop_parameters, with the capacitors and the dac1 mismatch draw as a fourth value.

    The phase 2 integrating time comes from the clock generator's run, and
    each integrator clips where its gain in its DC run falls to a tenth. With
    dynamics, int1's sampled-charge polynomial, its tracking memory and its
    slew come from its transient, each level sampled in pairs on the DAC's two
    zero codes so that the units' own errors cancel, int2's sampled-charge
    polynomial from its own transient, and the thresholds from the quantizer
    bench.
    Without, both samplers are ideal, int1 never slews and the thresholds are
    the ladder's, which is right for figures that are a mean or a supply spur
    and saves those runs.
    """
    draw = blocks.unit_draw(run)
    caps = blocks.capacitors(run, draw)
    ota = blocks.ota1(run)
    gain2 = blocks.ota2_gain(run)
    edges = blocks.phase_edges(run)
    integrate = edges["integrate"]
    table, state = int1_runs.vx_table(run)
    table = params.ground_error(*table)
    table2, state2 = int2_runs.vx_table(run)
    swings = (params.swing(*table), params.swing(*table2))
    figures = {"a1_netlist": a1_of(caps), "ota1_gain_db": ota["gain_db"], "integrate_ns": integrate * 1e9}
    for index, (low, high) in enumerate(swings, 1):
        figures.update({f"swing{index}_low_v": low, f"swing{index}_high_v": high})
    if dynamics:
        found = int1_runs.sampled_levels(run, caps, table, state=state)
        charge, offset, residual = params.charge_fit(found["levels"], found["sampled"])
        memory = [params.memory_fit(*found["halves"][name]) for name in int1_runs.HALVES]
        second = int2_runs.sampled_levels(run, caps, gain2, state2, edges)
        charge2, offset2, residual2 = params.charge_fit(second["levels"], second["sampled"])
        charge2 = [offset2] + charge2
        slew = found["slew"] * 1e6
        thresholds = blocks.thresholds(run)
        figures.update(slew_v_per_us=found["slew"], offset_uv=offset * 1e6, charge_fit_residual_uv=residual * 1e6,
                       charge_slope=charge[0], charge_square=charge[1], charge_cube=charge[2])
        figures.update({f"charge_error_{index}_uv": (value - level - offset) * 1e6
                        for index, (level, value) in enumerate(zip(found["levels"], found["sampled"]))})
        figures.update({f"memory_{index}_ppm": value * 1e6 for index, value in enumerate(found["memory"])})
        for name, (_, values) in found["halves"].items():
            figures.update({f"memory_{name}_{index}_ppm": value * 1e6 for index, value in enumerate(values)})
        figures.update(int2_offset_uv=offset2 * 1e6, int2_charge_fit_residual_uv=residual2 * 1e6)
        figures.update({f"int2_charge_error_{index}_uv": (value - level - offset2) * 1e6
                        for index, (level, value) in enumerate(zip(second["levels"], second["sampled"]))})
        figures.update({f"threshold{index + 1}_mv": value * 1e3 for index, value in enumerate(thresholds)})
    else:
        charge, memory, charge2, slew, offset, thresholds = [1.0], None, [0.0, 1.0], 0.0, 0.0, IDEAL_THRESHOLDS
    values = params.assemble(caps, ota, gain2, thresholds, table, charge, slew, temp, offset=offset,
                             noise=noise, seed=seed + 1, integrate=integrate, swings=swings, memory=memory,
                             charge2=charge2)
    return values, figures, state, (caps, draw)


def build(run, values, folder=None):
    folder = folder or run["dir"]
    params.write_svh(values, os.path.join(folder, "params.svh"))
    return params.compile_model(folder)
