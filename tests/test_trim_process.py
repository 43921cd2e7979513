# ==============================================================================
# test_trim_process.py    tests of the trim over process
# ==============================================================================
import pytest

from measure.waves import MeasureError
from model.trim import TEMPERATURES, search
from model.trim_process import settings, worst_after


# ------------------------------------------------------------------------------
# Worst offset after the trim
# ------------------------------------------------------------------------------
def test_the_worst_is_the_largest_magnitude_with_its_temperature():
    worst, degrees = worst_after({27.0: 0.12e-3, -40.0: -0.85e-3, 105.0: 0.40e-3})
    assert worst == pytest.approx(0.85e-3, abs=1e-12)
    assert degrees == -40.0


def test_the_worst_is_found_in_either_order():
    worst, degrees = worst_after({27.0: 0.12e-3, -40.0: 0.40e-3, 105.0: -0.85e-3})
    assert worst == pytest.approx(0.85e-3, abs=1e-12) and degrees == 105.0
    worst, degrees = worst_after({27.0: 0.12e-3, -40.0: -0.85e-3, 105.0: 0.40e-3})
    assert worst == pytest.approx(0.85e-3, abs=1e-12) and degrees == -40.0
    worst, degrees = worst_after({27.0: -1.5e-3, -40.0: 0.2e-3, 105.0: 0.3e-3})
    assert worst == pytest.approx(1.5e-3, abs=1e-12) and degrees == 27.0


def test_a_missing_extra_or_garbled_offset_fails():
    offsets = {27.0: 0.1e-3, -40.0: 0.2e-3, 105.0: 0.3e-3}
    missing = dict(offsets)
    del missing[105.0]
    with pytest.raises(MeasureError):
        worst_after(missing)
    with pytest.raises(MeasureError):
        worst_after({**offsets, 85.0: 0.1e-3})
    for bad in (float("nan"), float("inf"), "low", None):
        with pytest.raises(MeasureError):
            worst_after({**offsets, -40.0: bad})


# ------------------------------------------------------------------------------
# Trim on a die whose offset moves with temperature
# ------------------------------------------------------------------------------
def trimmed(offsets, step=0.6e-3):
    """The code found at 27 C and the offsets after it, for a linear trim on a die of the given offsets."""
    code, _ = search(lambda trial: offsets[27.0] + trial * step)
    return code, {degrees: offsets[degrees] + code * step for degrees in TEMPERATURES}


def test_a_slow_die_trimmed_at_27c_keeps_its_drift():
    code, after = trimmed({27.0: -3.65e-3, -40.0: -4.9e-3, 105.0: -3.1e-3})
    assert code == 6
    worst, degrees = worst_after(after)
    assert worst == pytest.approx(1.3e-3, abs=1e-9) and degrees == -40.0


def test_a_die_that_does_not_drift_is_trimmed_within_half_a_step():
    code, after = trimmed({27.0: 2.0e-3, -40.0: 2.0e-3, 105.0: 2.0e-3})
    assert code == -3
    worst, _ = worst_after(after)
    assert worst == pytest.approx(0.2e-3, abs=1e-9)


# ------------------------------------------------------------------------------
# Process and supply of the run
# ------------------------------------------------------------------------------
def test_the_trimmed_processes_at_their_supplies_pass():
    assert settings("ss", "1.62") == ("ss", 1.62)
    assert settings("ff", 1.98) == ("ff", 1.98)


def test_another_process_or_supply_or_a_garbled_one_fails():
    for process, vdd in (("tt", "1.8"), ("ss", "1.98"), ("ff", "1.62"), ("ss", "1.8"), (None, "1.62"),
                         ("ss", None), ("ss", "low"), ("ss", "nan"), ("SS", "1.62")):
        with pytest.raises(MeasureError):
            settings(process, vdd)
