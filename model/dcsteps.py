# ==============================================================================
# dcsteps.py    bitstream mean of the transistors and of the model
# ==============================================================================
import os
import types

import numpy as np

from measure.bitstream import main, read_codes
from measure.dc_bench import FULL_SCALE, SETTLE, mean_error_pct, reference_error_mv, tap_error_mv
from measure.decisions import run_decisions
from measure.waves import MeasureError, dac_volts, figure, read_table

from . import common, params
from .ngspice import ROOT, simulate

CYCLES = 120

# the bench's references
VREFP = 1.3
VREFN = 0.5


def run():
    run, temp, seed = common.corner()
    try:
        level = float(os.environ["SIGNOFF_VDC"])
        supply = float(os.environ["SIGNOFF_DVDD"])
        analog = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDC, SIGNOFF_VDD and SIGNOFF_DVDD must be set") from None

    # transistors, with the input common mode of a crossing run where one is given
    tail = [f".param vdc = {level}"]
    if "SIGNOFF_VICM" in os.environ:
        tail.append(f".param vicm = {float(os.environ['SIGNOFF_VICM'])}")
    simulate(run, "dcsteps", os.path.join(ROOT, "benches", "dcsteps.sp"), tail=tail, minutes=70)
    options = types.SimpleNamespace(folder=run["dir"], cycles=CYCLES, fclk=params.FCLK, tstart=20e-9, supply=supply)
    codes = read_codes(options)
    transistors = dac_volts(codes)
    error = round(mean_error_pct(transistors, level), 6)
    yield figure("mean_error_pct", abs(error))
    yield figure("signed_error_pct", error)

    # each quantizer decision against int2's output at its strobe
    wrong, judged = run_decisions(run["dir"], codes, options.tstart, 1 / params.FCLK, analog, SETTLE)
    yield figure("wrong_decisions", wrong)
    yield figure("decisions_judged", judged)

    # ladder taps at every strobe after the settling cycles
    taps = read_table(os.path.join(run["dir"], "taps.txt"))
    after = 20e-9 + SETTLE / params.FCLK
    tap_error, tap = tap_error_mv(taps, "v(xdut.p1)", VREFN, VREFP, analog, after)
    yield figure("tap_error_mv", round(tap_error, 4))
    yield figure("worst_tap", tap)
    yield figure("reference_error_mv", round(reference_error_mv(taps, "v(xdut.p1)", VREFN, VREFP, analog, after), 4))

    # The model runs without noise here, since the transistors are silent in
    # transient, and takes the same cycles from the same reset.
    values, _, _ = common.loop_parameters(run, temp, seed, noise=False)
    program = common.build(run, values)
    codes, _ = params.simulate_model(program, run["dir"], "model_dc", CYCLES, check=False, dc=level, reset_cycles=1)
    model = dac_volts(codes)
    difference = (np.mean(model[SETTLE:]) - np.mean(transistors[SETTLE:])) / FULL_SCALE * 100
    model_error = round(mean_error_pct(model, level), 6)
    yield figure("model_mean_error_pct", abs(model_error))
    yield figure("model_signed_error_pct", model_error)
    yield figure("model_error_pct", round(abs(float(difference)), 6))


if __name__ == "__main__":
    main(run)
