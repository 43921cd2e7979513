# ==============================================================================
# sine_bench.py    SINAD figure of the sine bench
# ==============================================================================
import os

from .bitstream import arguments, cpu_seconds, main, read_codes
from .netlist import device_count
from .sine import sinad_db
from .waves import MeasureError, dac_volts, figure

SETTLE = 20


def run():
    options = arguments("SINAD of the whole-modulator sine run", [("--fin", float, 6400.0)])
    volts = dac_volts(read_codes(options))[SETTLE:]
    sinad, amplitude = sinad_db(volts, options.fin / options.fclk)
    yield figure("sinad_db", sinad)
    yield figure("amplitude_v", amplitude)
    cpu = cpu_seconds(options.folder)
    if cpu is None:
        raise MeasureError("the run log gives no analysis time")
    yield figure("cpu_s_per_cycle", cpu / options.cycles)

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
