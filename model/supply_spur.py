# ==============================================================================
# supply_spur.py    model spur from AVDD ripple
# ==============================================================================
import math

from measure import spectrum
from measure.bitstream import main
from measure.waves import dac_volts, figure

from . import common, int1_runs, params

# 20 mV peak on AVDD, the input shorted to common mode
RIPPLE = 0.02


def run():
    run, temp, seed = common.corner()
    values, figures, state = common.loop_parameters(run, temp, seed, dynamics=False)
    for name, value in figures.items():
        yield figure(name, round(value, 6))

    # int1 and the clock generator on AVDD 20 mV above and below the corner's
    found = int1_runs.supply_sensitivity(run, a1=figures["a1_netlist"], state=state)
    values.update(supply=found["sensitivity"], offset=(found["offset_high"] + found["offset_low"]) / 2)
    program = common.build(run, values)
    yield figure("supply_sensitivity_uv_per_v", round(found["sensitivity"] * 1e6, 3))
    yield figure("int1_psrr_db", round(-20 * math.log10(max(abs(found["sensitivity"]), 1e-12)), 2))

    codes, _ = params.simulate_model(program, run["dir"], "model_ripple", common.RECORD, check=False,
                                  ripple=RIPPLE, ripple_frequency=common.RIPPLE_HZ)
    # model figure, dBFS against a sine of 0.8 V peak
    yield figure("spur_dbfs", round(spectrum.tone_dbfs(dac_volts(codes), params.FCLK, common.RIPPLE_HZ), 2))


if __name__ == "__main__":
    main(run)
