# ==============================================================================
# trim_steps.py    model's trim bit steps and range at 27 C
# ==============================================================================
import math

from measure.bitstream import main
from measure.waves import MeasureError, figure

from . import common, int1_runs
from .trim import model_mean, trim_corner

# design step of one trim code, input-referred
STEP = 0.6e-3

# one code a bit, two's complement, and the ends of the range
BITS    = {"1": 1, "2": 2, "4": 4, "8": 8, "sign": -16}
LOWEST  = -16
HIGHEST = 15


def finite_mean(means, code):
    try:
        value = float(means[code])
    except KeyError:
        raise MeasureError(f"no model mean at TRIM {code}") from None
    except (TypeError, ValueError):
        raise MeasureError(f"the model mean at TRIM {code} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"the model mean at TRIM {code} is not finite")
    return value


def bit_steps(means, step=STEP):
    """Each bit's step (V) from the means at its code and at TRIM 0, its error in % of
    its design weight, and the bit with the largest error."""
    zero = finite_mean(means, 0)
    steps = {name: finite_mean(means, code) - zero for name, code in BITS.items()}
    errors = {name: 100 * (steps[name] / (code * step) - 1) for name, code in BITS.items()}
    worst = max(errors, key=lambda name: abs(errors[name]))
    return steps, errors, worst


def trim_range(means):
    """The most negative and most positive untrimmed offsets (V) that the two end codes cancel."""
    zero = finite_mean(means, 0)
    return zero - finite_mean(means, HIGHEST), zero - finite_mean(means, LOWEST)


def run():
    run, temp, seed = trim_corner("the trim steps are read")
    base, figures, state = common.loop_parameters(run, temp, seed, dynamics=False)

    # int1's offset and trim steps at 27 C
    found = int1_runs.offset_and_trim(run, a1=figures["a1_netlist"], state=state)
    values = dict(base, offset=found["offset"], trim_step=[found["trim"][code] for code in BITS.values()])
    program = common.build(run, values)
    yield figure("int1_offset_uv", round(found["offset"] * 1e6, 2))
    yield figure("int1_sign_step_uv", round(found["trim"][-16] * 1e6, 2))

    # model means at TRIM 0, each bit alone and the top code
    means = {}
    for code in [0] + list(BITS.values()) + [HIGHEST]:
        means[code] = model_mean(program, run["dir"], code)

    # model figures
    steps, errors, worst = bit_steps(means)
    low, high = trim_range(means)
    for name in BITS:
        yield figure(f"step{name}_uv", round(steps[name] * 1e6, 2))
    yield figure("weight_error_pct", round(abs(errors[worst]), 3))
    yield figure("worst_bit", BITS[worst])
    yield figure("range_low_mv", round(low * 1e3, 4))
    yield figure("range_high_mv", round(high * 1e3, 4))


if __name__ == "__main__":
    main(run)
