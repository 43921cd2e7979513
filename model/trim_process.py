# ==============================================================================
# trim_process.py    27 C offset trim on the slow and fast process
# ==============================================================================
import math
import os

from measure.bitstream import main
from measure.waves import MeasureError, figure

from .trim import TEMPERATURES, label, trim_corner, trim_die

# supply of each process at its corner
SUPPLIES = {"ss": 1.62, "ff": 1.98}


def settings(process, vdd):
    """The run's process and supply, if they are one of the pairs that the bench trims on."""
    try:
        vdd = float(vdd)
    except (TypeError, ValueError):
        raise MeasureError(f"the supply {vdd!r} is not a number") from None
    if process not in SUPPLIES or not abs(vdd - SUPPLIES[process]) < 1e-3:
        pairs = " or ".join(f"{name} at {volts:g} V" for name, volts in SUPPLIES.items())
        raise MeasureError(f"the trim over process runs on {pairs}, not on {process!r} at {vdd:g} V")
    return process, vdd


def worst_after(after):
    """The largest offset after the trim (V, unsigned) and its temperature, from the offset at each of TEMPERATURES."""
    unknown = set(after) - set(TEMPERATURES)
    if unknown:
        raise MeasureError(f"offsets at {sorted(unknown)} C, which the bench does not run")
    offsets = {}
    for degrees in TEMPERATURES:
        try:
            value = float(after[degrees])
        except KeyError:
            raise MeasureError(f"no offset after the trim at {degrees:g} C") from None
        except (TypeError, ValueError):
            raise MeasureError(f"the offset after the trim at {degrees:g} C is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"the offset after the trim at {degrees:g} C is not finite")
        offsets[degrees] = value
    worst = max(offsets, key=lambda degrees: abs(offsets[degrees]))
    return abs(offsets[worst]), worst


def run():
    run, temp, seed = trim_corner("the trim over process steps the other temperatures itself and runs")
    settings(os.environ.get("SIGNOFF_PROCESS"), os.environ.get("SIGNOFF_VDD"))
    lines, code, before, after = trim_die(run, temp, seed)
    yield from lines
    worst, worst_temp = worst_after(after)

    # model figures
    yield figure("trim_code", code)
    for degrees in TEMPERATURES:
        yield figure(f"offset_before_{label(degrees)}_uv", round(before[degrees] * 1e6, 2))
        yield figure(f"offset_after_{label(degrees)}_uv", round(after[degrees] * 1e6, 2))
    yield figure("offset_after_uv", round(worst * 1e6, 2))
    yield figure("worst_temp_c", worst_temp)


if __name__ == "__main__":
    main(run)
