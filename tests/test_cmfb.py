# ==============================================================================
# test_cmfb.py    tests of the common-mode step recovery count
# ==============================================================================
import numpy as np
import pytest

from measure.cmfb_bench import recovery
from measure.waves import MeasureError


def decay(start, final, ratio, count):
    return final + (start - final) * ratio ** np.arange(count)


def test_a_geometric_decay_settles_when_the_error_drops_under_the_window():
    # 100 mV halving each cycle drops under 2 mV after cycle 6 (1.5625 mV)
    mode = decay(1.0, 0.9, 0.5, 30)
    cycles, final = recovery(mode, 0.1, 0.02)
    assert cycles == 6
    assert final == pytest.approx(0.9, abs=1e-6)


def test_a_step_down_counts_the_same_as_a_step_up():
    up, _ = recovery(decay(1.0, 0.9, 0.5, 30), 0.1, 0.02)
    down, final = recovery(decay(0.8, 0.9, 0.5, 30), -0.1, 0.02)
    assert up == down == 6
    assert final == pytest.approx(0.9, abs=1e-6)


def test_a_slower_loop_takes_more_cycles():
    fast, _ = recovery(decay(1.0, 0.9, 0.5, 40), 0.1, 0.02)
    slow, _ = recovery(decay(1.0, 0.9, 0.75, 40), 0.1, 0.02)
    assert fast == 6 and slow == 14


def test_the_final_value_is_kept_apart_from_vcm():
    cycles, final = recovery(decay(1.0, 0.885, 0.5, 30), 0.1, 0.02)
    assert final == pytest.approx(0.885, abs=1e-6)
    assert cycles == 6


def test_a_late_excursion_restarts_the_count():
    mode = decay(1.0, 0.9, 0.5, 30)
    mode[20] += 0.01
    cycles, _ = recovery(mode, 0.1, 0.02)
    assert cycles == 21


def test_a_short_record_or_a_zero_step_fails():
    with pytest.raises(MeasureError):
        recovery(decay(1.0, 0.9, 0.5, 8), 0.1, 0.02)
    with pytest.raises(MeasureError):
        recovery(decay(1.0, 0.9, 0.5, 30), 0.0, 0.02)
