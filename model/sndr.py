# ==============================================================================
# sndr.py    model SNDR with and without DWA
# ==============================================================================
import os

from measure import spectrum
from measure.bitstream import main
from measure.waves import dac_volts, figure

from . import blocks, common, params

# -6 dBFS of the 0.8 V differential full scale, as a peak
AMPLITUDE = 0.4


def convert(program, folder, label, results, check=True):
    """SNDR and SFDR of the tone with DWA and with it held off, into results; the DWA check's failures,
    or None where check is off.

    Every run takes the whole record with the same tone, since a record of
    2^14 cycles read 2 dB more SNDR at tt, its DC lobe leaving out more of
    the band's low end.
    """
    failures = 0 if check else None
    for mode, enable in (("dwa", 1), ("no_dwa", 0)):
        codes, wrong = params.simulate_model(program, folder, f"model_{label}{mode}", common.RECORD, check=check,
                                             amplitude=AMPLITUDE, frequency=common.TONE_HZ, dwa=enable)
        if check:
            failures += wrong
        volts = dac_volts(codes)
        results[label + mode] = (spectrum.sndr_db(volts, params.FCLK, common.TONE_HZ, common.BAND_HZ),
                                 spectrum.sfdr_db(volts, params.FCLK, common.TONE_HZ, common.BAND_HZ))
    return failures


def run():
    run, temp, seed = common.corner()
    values, figures, _, (caps, draw) = common.loop_parts(run, temp, seed)
    program = common.build(run, values)
    for name, value in figures.items():
        yield figure(name, round(value, 6))

    results = {}
    failures = convert(program, run["dir"], "", results)

    # The same draw of the dac1 units with its deviations scaled from the
    # sign-off models' MIM mismatch to the kit's classic file's. These runs
    # leave out the DWA check, which the two runs above make on the same logic.
    mismatch = blocks.mim_mismatch(run)
    larger = blocks.apply_draw(caps, blocks.scaled_draw(draw, mismatch["classic"] / mismatch["continuous"]))
    folder = os.path.join(run["dir"], "larger_mismatch")
    os.makedirs(folder, exist_ok=True)
    program = common.build(run, dict(values, c1=larger["c1"]), folder)
    convert(program, folder, "larger_", results, check=False)

    # model figures, noise from .noise estimates
    yield figure("sndr_db", round(results["dwa"][0], 3))
    yield figure("sfdr_db", round(results["dwa"][1], 3))
    yield figure("sndr_no_dwa_db", round(results["no_dwa"][0], 3))
    yield figure("sfdr_no_dwa_db", round(results["no_dwa"][1], 3))

    # the same at the kit's classic MIM mismatch
    yield figure("mim_mismatch_models_pct", mismatch["continuous"])
    yield figure("mim_mismatch_classic_pct", mismatch["classic"])
    yield figure("sndr_larger_mismatch_db", round(results["larger_dwa"][0], 3))
    yield figure("sfdr_larger_mismatch_db", round(results["larger_dwa"][1], 3))
    yield figure("sndr_larger_mismatch_no_dwa_db", round(results["larger_no_dwa"][0], 3))
    yield figure("sfdr_larger_mismatch_no_dwa_db", round(results["larger_no_dwa"][1], 3))

    # the DWA logic against its reference rotation on the loop's own codes, at the sign-off mismatch
    yield figure("dwa_check_failures", failures)


if __name__ == "__main__":
    main(run)
