# ==============================================================================
# test_bitstream.py    tests of the DOUT decoding, DC mean and start-up count
# ==============================================================================
import numpy as np
import pytest

from measure.bitstream import accepted_points, cpu_seconds
from measure.dc_bench import mean_error_pct
from measure.startup_bench import settle_cycles
from measure.waves import MeasureError, codes, cycle_times, dac_volts, read_table, sample

BITS = ["v(dout0)", "v(dout1)", "v(dout2)", "v(dout3)"]


def table_of(time, columns):
    return {"time": np.asarray(time, dtype=float), **{name: np.asarray(values, dtype=float) for name, values in columns.items()}}


# ------------------------------------------------------------------------------
# Codes and DAC values
# ------------------------------------------------------------------------------
def test_codes_read_the_bits_with_the_lsb_first():
    time = [0, 1, 2, 3]
    table = table_of(time, {"v(dout0)": [1.8, 0, 0, 1.8], "v(dout1)": [0, 0, 1.8, 1.8], "v(dout2)": [0, 0, 0, 0], "v(dout3)": [0, 1.8, 0, 0]})
    assert list(codes(table, BITS, [0, 1, 2, 3], 1.8)) == [1, 8, 2, 3]


def test_an_undecided_bit_fails():
    table = table_of([0, 1], {name: [0.9, 0.9] for name in BITS})
    with pytest.raises(MeasureError):
        codes(table, BITS, [0.5], 1.8)


def test_a_missing_column_or_a_time_outside_the_record_fails():
    table = table_of([0, 1], {"v(dout0)": [0, 0]})
    with pytest.raises(MeasureError):
        codes(table, BITS, [0.5], 1.8)
    with pytest.raises(MeasureError):
        sample(table, "v(dout0)", [2.0])


def test_dac_values_span_full_scale_with_the_right_sign():
    assert list(dac_volts([0, 4, 8, 6])) == pytest.approx([-0.8, 0.0, 0.8, 0.4])
    with pytest.raises(MeasureError):
        dac_volts([9])
    with pytest.raises(MeasureError):
        dac_volts([-1])


def test_cycle_times_fall_at_the_phase_of_each_period():
    assert cycle_times(20e-9, 1e-6, 3, 0.85) == pytest.approx([0.87e-6, 1.87e-6, 2.87e-6])
    with pytest.raises(MeasureError):
        cycle_times(0, 1e-6, 0, 0.5)


# ------------------------------------------------------------------------------
# Tables on disk
# ------------------------------------------------------------------------------
def test_a_table_is_read_by_its_column_names(tmp_path):
    path = tmp_path / "dout.txt"
    path.write_text(" time v(dout0)\n 0 0\n 1e-9 1.8\n 2e-9 1.8\n")
    table = read_table(path)
    assert table["v(dout0)"] == pytest.approx([0, 1.8, 1.8])


def test_missing_or_garbled_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(dout0)\n 0 0\n 1e-9 x\n 2e-9 1.8\n")
    with pytest.raises(MeasureError):
        read_table(garbled)
    ragged = tmp_path / "ragged.txt"
    ragged.write_text(" time v(dout0)\n 0 0\n 1e-9\n 2e-9 1.8\n")
    with pytest.raises(MeasureError):
        read_table(ragged)


def test_the_analysis_time_is_read_from_the_log(tmp_path):
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 12.5\n")
    assert cpu_seconds(tmp_path) == 12.5
    (tmp_path / "run.log").write_text("no figures\n")
    assert cpu_seconds(tmp_path) is None


def test_the_last_count_of_accepted_points_is_read_from_the_log(tmp_path):
    assert accepted_points(tmp_path) is None
    (tmp_path / "run.log").write_text("Accepted timepoints = 120\nRejected timepoints = 7\nAccepted timepoints = 8433\n")
    assert accepted_points(tmp_path) == 8433
    (tmp_path / "run.log").write_text("Accepted timepoints = many\n")
    assert accepted_points(tmp_path) is None


# ------------------------------------------------------------------------------
# DC mean
# ------------------------------------------------------------------------------
def test_mean_error_of_a_known_stream():
    # 20 settling cycles of nonsense, then a stream whose mean is 0.3 V
    volts = np.r_[np.full(20, 0.8), np.tile([0.2, 0.4], 50)]
    assert mean_error_pct(volts, 0.3) == pytest.approx(0.0, abs=1e-12)
    assert mean_error_pct(volts, 0.26) == pytest.approx(5.0)
    assert mean_error_pct(volts, 0.34) == pytest.approx(-5.0)


def test_mean_error_needs_cycles_after_settling():
    with pytest.raises(MeasureError):
        mean_error_pct(np.zeros(20), 0.0)


# ------------------------------------------------------------------------------
# Start-up count
# ------------------------------------------------------------------------------
def test_settle_count_takes_the_later_of_the_two_common_modes():
    early = np.r_[np.full(5, 0.5), np.full(45, 0.9)]
    late = np.r_[np.full(12, 0.5), np.full(38, 0.905)]
    assert settle_cycles([early, late], 0.9, 0.02) == 12
    assert settle_cycles([late, early], 0.9, 0.02) == 12


def test_a_late_excursion_restarts_the_count():
    mode = np.full(50, 0.9)
    mode[30] = 0.95
    assert settle_cycles([mode, np.full(50, 0.9)], 0.9, 0.02) == 31


def test_a_record_that_never_settles_counts_one_more_than_its_cycles():
    assert settle_cycles([np.full(40, 0.7), np.full(40, 0.9)], 0.9, 0.02) == 41
    assert settle_cycles([np.full(40, 0.9), np.full(40, 1.1)], 0.9, 0.02) == 41
    with pytest.raises(MeasureError):
        settle_cycles([np.zeros(0), np.zeros(0)], 0.9, 0.02)
