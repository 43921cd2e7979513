# ==============================================================================
# test_decisions.py    tests of the loop decision check
# ==============================================================================
import numpy as np
import pytest

from measure.decisions import MARGIN, THRESHOLDS, run_decisions, strobe_inputs, wrong_decisions
from measure.waves import MeasureError, read_table

PERIOD = 781.25e-9
START = 20e-9
SUPPLY = 1.8


# ------------------------------------------------------------------------------
# Codes against inputs
# ------------------------------------------------------------------------------
def test_thresholds_lie_between_the_dac_levels():
    assert THRESHOLDS == pytest.approx([-0.35, -0.25, -0.15, -0.05, 0.05, 0.15, 0.25, 0.35])


def test_right_codes_give_no_miss():
    inputs = np.array([-0.4, -0.3, -0.12, 0.0, 0.12, 0.3, 0.4])
    assert wrong_decisions([0, 1, 3, 4, 5, 7, 8], inputs) == (0, 7)


def test_a_code_one_off_or_of_the_other_sign_is_counted():
    assert wrong_decisions([5, 6], np.array([0.12, 0.12])) == (1, 2)
    assert wrong_decisions([3, 5], np.array([0.12, -0.12])) == (2, 2)


def test_inputs_near_a_threshold_are_not_judged():
    assert wrong_decisions([4, 5, 5], np.array([0.05 - MARGIN / 2, 0.05 + MARGIN / 2, 0.05 + 2 * MARGIN])) == (0, 1)


@pytest.mark.parametrize("codes, inputs", [([4], [0.0, 0.1]), ([], []), ([4], [np.nan])])
def test_mismatched_empty_or_non_finite_input_fails(codes, inputs):
    with pytest.raises(MeasureError):
        wrong_decisions(codes, np.array(inputs))


# ------------------------------------------------------------------------------
# Strobes of a run
# ------------------------------------------------------------------------------
def record(levels, skip=None, rise=17e-9):
    """A table with P1 rising at rise into each cycle and int2's differential output at levels[n] in cycle n."""
    times, p1, out2 = [0.0], [0.0], [0.0]
    for n, level in enumerate(levels):
        begin = START + n * PERIOD
        edge = [0.0, 0.0] if n == skip else [0.0, SUPPLY]
        for offset, value in zip((rise - 1e-9, rise + 1e-9), edge):
            times.append(begin + offset)
            p1.append(value)
            out2.append(level)
        times.append(begin + PERIOD / 2)
        p1.append(0.0)
        out2.append(level)
    out2 = np.array(out2)
    return {"time": np.array(times), "v(xdut.p1)": np.array(p1),
            "v(xdut.out2p)": 0.9 + out2 / 2, "v(xdut.out2n)": 0.9 - out2 / 2}


def test_each_cycle_takes_its_own_input_at_the_strobe():
    levels = [0.2, -0.1, 0.33, -0.27]
    index, inputs = strobe_inputs(record(levels), SUPPLY, START, PERIOD, len(levels))
    assert list(index) == [0, 1, 2, 3]
    assert inputs == pytest.approx(levels)


def test_a_cycle_without_a_strobe_fails():
    with pytest.raises(MeasureError):
        strobe_inputs(record([0.2, -0.1, 0.33], skip=1), SUPPLY, START, PERIOD, 3)


def write(folder, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    with open(folder / "strobes.txt", "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in rows:
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_a_run_is_judged_after_its_settling_cycles(tmp_path):
    levels = [0.0, 0.0, 0.12, -0.3]
    write(tmp_path, record(levels))
    assert read_table(str(tmp_path / "strobes.txt"))["time"].size > 3
    assert run_decisions(str(tmp_path), [8, 8, 5, 1], START, PERIOD, SUPPLY, 2) == (0, 2)
    assert run_decisions(str(tmp_path), [8, 8, 5, 2], START, PERIOD, SUPPLY, 2) == (1, 2)
    assert run_decisions(str(tmp_path), [8, 8, 5, 1], START, PERIOD, SUPPLY, 0) == (2, 4)


def test_a_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        run_decisions(str(tmp_path), [4, 4], START, PERIOD, SUPPLY, 0)
    (tmp_path / "strobes.txt").write_text("time v(xdut.p1) v(xdut.out2p) v(xdut.out2n)\n0 0 0.9 0.9\n1e-9 x 0.9 0.9\n2e-9 0 0.9 0.9\n")
    with pytest.raises(MeasureError):
        run_decisions(str(tmp_path), [4, 4], START, PERIOD, SUPPLY, 0)
    table = record([0.1, 0.2])
    del table["v(xdut.out2n)"]
    write(tmp_path, table)
    with pytest.raises(MeasureError):
        run_decisions(str(tmp_path), [5, 6], START, PERIOD, SUPPLY, 0)
