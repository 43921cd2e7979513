# ==============================================================================
# dc_bench.py    bitstream mean error of the dcsteps bench
# ==============================================================================
import os

import numpy as np

from .bitstream import arguments, main, read_codes
from .waves import MeasureError, dac_volts, figure

SETTLE = 20
FULL_SCALE = 0.8


def mean_error_pct(volts, applied, settle=SETTLE, full_scale=FULL_SCALE):
    """Mean of the DAC values after the settling cycles, less the applied input, in % of full scale."""
    window = np.asarray(volts, dtype=float)[settle:]
    if window.size == 0:
        raise MeasureError("no cycles after settling")
    return float(np.mean(window) - applied) / full_scale * 100


def run():
    options = arguments("bitstream mean of a DC input", [("--vdc", float, float(os.environ.get("SIGNOFF_VDC", "nan")))])
    if not np.isfinite(options.vdc):
        raise MeasureError("the DC input is not given (SIGNOFF_VDC or --vdc)")
    # drop the floating-point residue of summed DAC steps, so an exact mean reads 0
    error = round(mean_error_pct(dac_volts(read_codes(options)), options.vdc), 6)
    yield figure("mean_error_pct", abs(error))
    yield figure("signed_error_pct", error)


if __name__ == "__main__":
    main(run)
