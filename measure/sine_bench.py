# ==============================================================================
# sine_bench.py    SINAD figure of the sine bench
# ==============================================================================
import os

from .bitstream import accepted_points, arguments, cpu_seconds, main, read_codes
from .decisions import run_decisions
from .netlist import device_count
from .sine import sinad_db
from .waves import MeasureError, dac_volts, figure

SETTLE = 20


def run():
    options = arguments("SINAD of the whole-modulator sine run", [("--fin", float, 6400.0)])
    codes = read_codes(options)
    sinad, amplitude = sinad_db(dac_volts(codes)[SETTLE:], options.fin / options.fclk)
    yield figure("sinad_db", sinad)
    yield figure("amplitude_v", amplitude)

    # each quantizer decision against int2's output at its strobe
    analog = float(os.environ.get("SIGNOFF_VDD", options.supply))
    wrong, judged = run_decisions(options.folder, codes, options.tstart, 1 / options.fclk, analog, SETTLE)
    yield figure("wrong_decisions", wrong)
    yield figure("decisions_judged", judged)

    cpu, points = cpu_seconds(options.folder), accepted_points(options.folder)
    if cpu is None or points is None:
        raise MeasureError("the run log gives no analysis time or time points")
    yield figure("cpu_s_per_cycle", cpu / options.cycles)
    yield figure("points_per_cycle", points / options.cycles)

    # the top level lies in the deck and the leaf cells in the netlist beside it
    deck = ""
    for name in ("run.sp", "cells.spice"):
        try:
            with open(os.path.join(options.folder, name)) as stream:
                deck += stream.read() + "\n"
        except OSError as error:
            raise MeasureError(f"can't read {name}: {error}") from None
    yield figure("kit_devices", device_count(deck, "labdsm"))


if __name__ == "__main__":
    main(run)
