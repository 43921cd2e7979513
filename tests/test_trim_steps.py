# ==============================================================================
# test_trim_steps.py    tests of the trim bit steps and range
# ==============================================================================
import pytest

from measure.waves import MeasureError
from model.trim_steps import BITS, HIGHEST, bit_steps, trim_range


def means_of(offset=-0.46e-3, step=0.6e-3, scale=None):
    """Model means at every code that the bench runs, each bit scaled as given."""
    scale = scale or {}
    means = {0: offset}
    for name, code in BITS.items():
        means[code] = offset + code * step * scale.get(name, 1.0)
    means[HIGHEST] = offset + sum(means[code] - offset for name, code in BITS.items() if code > 0)
    return means


def test_steps_are_the_means_less_the_zero_code():
    steps, errors, _ = bit_steps(means_of())
    assert steps["1"] == pytest.approx(0.6e-3, abs=1e-12)
    assert steps["sign"] == pytest.approx(-9.6e-3, abs=1e-12)
    assert all(error == pytest.approx(0.0, abs=1e-9) for error in errors.values())


def test_a_bit_off_its_weight_is_found_in_either_order():
    _, errors, worst = bit_steps(means_of(scale={"2": 1.03, "sign": 0.99}))
    assert worst == "2" and errors["2"] == pytest.approx(3.0, rel=1e-6)
    _, errors, worst = bit_steps(means_of(scale={"2": 0.99, "sign": 1.03}))
    assert worst == "sign" and errors["sign"] == pytest.approx(3.0, rel=1e-6)


def test_a_low_bit_is_a_negative_error():
    _, errors, worst = bit_steps(means_of(scale={"8": 0.95}))
    assert worst == "8" and errors["8"] == pytest.approx(-5.0, rel=1e-6)


def test_a_sign_unit_on_the_wrong_tap_is_two_hundred_percent_off():
    _, errors, worst = bit_steps(means_of(scale={"sign": -1.0}))
    assert worst == "sign" and errors["sign"] == pytest.approx(-200.0, rel=1e-9)


def test_the_range_is_what_the_end_codes_cancel():
    low, high = trim_range(means_of())
    assert low == pytest.approx(-9.0e-3, abs=1e-12)
    assert high == pytest.approx(9.6e-3, abs=1e-12)


def test_a_missing_or_garbled_mean_fails():
    means = means_of()
    del means[4]
    with pytest.raises(MeasureError):
        bit_steps(means)
    for bad in (float("nan"), "low", None):
        means = means_of()
        means[0] = bad
        with pytest.raises(MeasureError):
            bit_steps(means)
    means = means_of()
    del means[HIGHEST]
    with pytest.raises(MeasureError):
        trim_range(means)
