# ==============================================================================
# test_bisect.py    threshold bisection against behavioural stand-in comparators
# ==============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "bisect_standin.sp"
INCLUDE = ROOT / "benches" / "quantizer_bisect.inc"
IDEAL_MV = [-350 + 100 * k for k in range(8)]


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def run(tmp_path, include=INCLUDE, **values):
    """Runs the stand-in deck with some .param values replaced, returns (code, figures, log)."""
    text = DECK.read_text().replace("../../benches/quantizer_bisect.inc", str(include))
    for name, value in values.items():
        text, count = re.subn(rf"\b{name} *= *[-0-9.e]+", f"{name} = {value}", text)
        assert count == 1, name
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    figures = {name: float(number) for name, number in re.findall(r"^(\w+) = (\S+)$", log, re.M)}
    return result.returncode, figures, log


def offsets(mv):
    return {f"offset{k + 1}": value / 1000 for k, value in enumerate(mv)}


pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is missing")


# ------------------------------------------------------------------------------
# Known thresholds
# ------------------------------------------------------------------------------
def test_thresholds_found_within_1_mv(tmp_path):
    shift = [13.3, -7.4, 3.1, -2.2, 5.6, -4.7, -21.3, 8.9]
    code, figures, log = run(tmp_path, **offsets(shift))
    assert code == 0, log
    for k in range(8):
        assert abs(figures[f"threshold{k + 1}_mv"] - (IDEAL_MV[k] + shift[k])) <= 1.0, log
    assert abs(figures["threshold_error_lsb"] - 0.213) <= 0.01
    assert figures["hysteresis_max_mv"] <= 1.0


def test_hysteresis_splits_the_two_approaches(tmp_path):
    shift = [2.4, -1.6, 0, 0, 0, 0, 1.3, -0.7]
    code, figures, log = run(tmp_path, width3=0.012, width6=0.030, **offsets(shift))
    assert code == 0, log
    assert abs(figures["hysteresis_max_mv"] - 30) <= 1.0
    assert abs(figures["threshold6_mv"] - 150) <= 1.0
    assert abs(figures["threshold_error_lsb"] - 0.15) <= 0.01


# ------------------------------------------------------------------------------
# Worst of unequal errors, both orders
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("first, last", [(17.5, -6.1), (-6.1, 17.5)])
def test_worst_comparator_in_either_order(tmp_path, first, last):
    shift = [first, 1.1, -1.2, 1.3, -1.4, 1.5, -1.6, last]
    code, figures, log = run(tmp_path, **offsets(shift))
    assert code == 0, log
    assert abs(figures["threshold_error_lsb"] - 0.175) <= 0.01


@pytest.mark.parametrize("shift", [8.0, -8.0])
def test_worst_side_in_either_order(tmp_path, shift):
    # The error from below is shift + 7 mV and from above shift - 7 mV.
    values = [1.1, -1.2, 1.3, -1.4, shift, 1.5, -1.6, 1.7]
    code, figures, log = run(tmp_path, width5=0.014, **offsets(values))
    assert code == 0, log
    assert abs(figures["threshold_error_lsb"] - 0.15) <= 0.01


# ------------------------------------------------------------------------------
# Missing or garbled decisions
# ------------------------------------------------------------------------------
def test_no_decision_fails(tmp_path):
    code, figures, log = run(tmp_path, stuck4=1, **offsets([1.1] * 8))
    assert code != 0
    assert "threshold_error_lsb" not in figures


@pytest.mark.parametrize("shift", [150.0, -150.0])
def test_threshold_outside_bracket_fails(tmp_path, shift):
    code, figures, log = run(tmp_path, **offsets([1.1, -1.2, shift, 1.3, -1.4, 1.5, -1.6, 1.7]))
    assert code != 0
    assert "threshold_error_lsb" not in figures


def test_missing_include_fails(tmp_path):
    code, figures, log = run(tmp_path, include=tmp_path / "absent.inc", **offsets([1.1] * 8))
    assert code != 0
    assert "threshold_error_lsb" not in figures
