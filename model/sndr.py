# ==============================================================================
# sndr.py    model SNDR with and without DWA
# ==============================================================================
from measure import spectrum
from measure.bitstream import main
from measure.waves import dac_volts, figure

from . import common, params

# -6 dBFS of the 0.8 V differential full scale, as a peak
AMPLITUDE = 0.4


def run():
    run, temp, seed = common.corner()
    values, figures, _ = common.loop_parameters(run, temp, seed)
    program = common.build(run, values)
    for name, value in figures.items():
        yield figure(name, round(value, 6))

    results, failures = {}, 0
    for mode, enable in (("dwa", 1), ("no_dwa", 0)):
        codes, wrong = params.simulate_model(program, run["dir"], f"model_{mode}", common.RECORD,
                                             amplitude=AMPLITUDE, frequency=common.TONE_HZ, dwa=enable)
        failures += wrong
        volts = dac_volts(codes)
        results[mode] = (spectrum.sndr_db(volts, params.FCLK, common.TONE_HZ, common.BAND_HZ),
                         spectrum.sfdr_db(volts, params.FCLK, common.TONE_HZ, common.BAND_HZ))

    # model figures, noise from .noise estimates
    yield figure("sndr_db", round(results["dwa"][0], 3))
    yield figure("sfdr_db", round(results["dwa"][1], 3))
    yield figure("sndr_no_dwa_db", round(results["no_dwa"][0], 3))
    yield figure("sfdr_no_dwa_db", round(results["no_dwa"][1], 3))

    # the DWA logic against its reference rotation on the loop's own codes
    yield figure("dwa_check_failures", failures)


if __name__ == "__main__":
    main(run)
