# ==============================================================================
# test_startup.py    tests of the start-up settling count
# ==============================================================================
import sys

import numpy as np
import pytest

from measure.startup_bench import (COMMON_MODE_WINDOW, MEAN_CYCLES, MEAN_LIMIT, MEAN_WEIGHTS, SWING, mean_inside,
                                   run, running_mean, settle_cycles, startup_counts)
from measure.waves import MeasureError, dac_volts

VCM = 0.9
A1 = 0.5
A2 = 1.0

# the ladder's tap pairs 16 +- m, m = 1, 3, 5, 7, put int2's thresholds at 0.05 m V differential
THRESHOLDS = 0.05 * np.array([-7, -5, -3, -1, 1, 3, 5, 7])

# the bench's clock, first edge and ramp, which ends in cycle 12
PERIOD = 1 / 1.28e6
TSTART = 20e-9
RAMP_CYCLES = 13

# cycles after the ramp in the bench's record
RECORD = 87


# ------------------------------------------------------------------------------
# Ideal loop
# ------------------------------------------------------------------------------
def ideal_loop(inputs, cycles, x1=0.0, x2=0.0):
    """Codes and both integrator states of the ideal loop at each DC input, one row a cycle.

    x1[n+1] = x1[n] + a1 (u - v[n]) and x2[n+1] = x2[n] + a2 (x1[n] - v[n]),
    where v[n] is the DAC value of the code that the thresholds give for x2[n].
    """
    inputs = np.atleast_1d(np.asarray(inputs, dtype=float))
    x1, x2 = np.full(inputs.shape, x1), np.full(inputs.shape, x2)
    codes = np.zeros((cycles,) + inputs.shape, dtype=int)
    states = np.zeros((2, cycles + 1) + inputs.shape)
    states[:, 0] = x1, x2
    for n in range(cycles):
        codes[n] = np.sum(x2[..., None] > THRESHOLDS, axis=-1)
        volts = dac_volts(codes[n])
        x1, x2 = x1 + A1 * (inputs - volts), x2 + A2 * (x1 - volts)
        states[:, n + 1] = x1, x2
    return codes, states


def settled_record(level, cycles=RECORD, lead=300):
    """Outputs and DAC values of an ideal loop at one input, after lead cycles to settle."""
    codes, states = ideal_loop([level], lead + cycles)
    return stages_of(states[:, lead:lead + cycles, 0]), dac_volts(codes[lead:, 0])


def stages_of(states):
    """Positive and negative outputs about VCM for each integrator's differential state."""
    return np.array([[VCM + state / 2, VCM - state / 2] for state in states])


def widen(stages, stage, cycles, amount):
    """Adds amount to the differential output of a stage in its first cycles, its common mode kept."""
    stages[stage, 0, :cycles] += amount / 2
    stages[stage, 1, :cycles] -= amount / 2


def worst_mean_error(codes, inputs, cycles):
    sums = np.cumsum(np.concatenate([np.zeros((1,) + inputs.shape), dac_volts(codes)]), axis=0)
    return float(np.max(np.abs((sums[cycles:] - sums[:-cycles]) / cycles - inputs)))


# Inputs up to -1 dBFS, and finely within the trim's 10 mV reach, where the
# offset of this zero-input bench lies.
INPUTS = np.r_[np.linspace(-0.72, 0.72, 145), np.linspace(-0.01, 0.01, 201)]


def test_the_mean_error_is_the_change_of_int1_over_the_window():
    codes, states = ideal_loop([0.0063], 400)
    volts, x1 = dac_volts(codes[:, 0]), states[0, :, 0]
    for start, end in [(0, 100), (150, 250), (37, 400)]:
        assert np.mean(0.0063 - volts[start:end]) == pytest.approx((x1[end] - x1[start]) / (A1 * (end - start)), abs=1e-12)


def test_the_triangular_weights_span_31_cycles_and_sum_to_one():
    assert MEAN_CYCLES == 31
    assert np.sum(MEAN_WEIGHTS) == pytest.approx(1.0)
    assert MEAN_WEIGHTS[15] == pytest.approx(16 / 256)
    assert MEAN_WEIGHTS[0] == MEAN_WEIGHTS[-1] == pytest.approx(1 / 256)


def test_a_settled_ideal_loop_keeps_the_running_mean_within_a_fifth_of_the_limit():
    codes, _ = ideal_loop(INPUTS, 800)
    volts = dac_volts(codes[300:])
    worst = max(float(np.max(np.abs(running_mean(volts[:, index]) - level))) for index, level in enumerate(INPUTS))
    assert worst <= MEAN_LIMIT / 5

    # a plain mean over the same 31 cycles misses the limit
    assert worst_mean_error(codes[300:], INPUTS, MEAN_CYCLES) > MEAN_LIMIT


def test_the_running_mean_of_a_step_follows_its_weights():
    volts = np.r_[np.zeros(40), np.full(40, 0.2)]
    means = running_mean(volts)
    assert means.size == 80 - 30
    assert means[9] == 0.0
    assert means[10] == pytest.approx(0.2 / 256)
    assert means[25] == pytest.approx(0.2 * (1 - np.sum(MEAN_WEIGHTS[:15])))
    assert means[40] == pytest.approx(0.2)


@pytest.mark.parametrize("level", [0.0, 0.0063, -0.0054, 0.3])
def test_a_settled_ideal_loop_counts_no_cycles(level):
    stages, volts = settled_record(level)
    assert startup_counts(stages, volts, level, VCM) == {"swing": 0, "common_mode": 0, "mean": 0, "all": 0}


def test_the_mean_is_judged_against_the_input_with_its_sign():
    stages, volts = settled_record(0.3)
    assert startup_counts(stages, volts, -0.3, VCM)["mean"] == RECORD + 1


def test_a_loop_still_swinging_fails_the_mean_until_its_running_mean_settles():
    codes, states = ideal_loop([0.003], RECORD, x1=1.7, x2=-1.7)
    volts = dac_volts(codes[:, 0])
    counts = startup_counts(stages_of(states[:, :RECORD, 0]), volts, 0.003, VCM)

    far = np.flatnonzero(np.abs(running_mean(volts) - 0.003) > MEAN_LIMIT)
    assert counts["mean"] == far[-1] + 1 > 5
    assert counts["swing"] > 0
    assert counts["all"] == max(counts["swing"], counts["mean"])


# ------------------------------------------------------------------------------
# Criteria
# ------------------------------------------------------------------------------
def test_outputs_at_opposite_rails_count_although_their_common_modes_sit_at_vcm():
    stages, volts = settled_record(0.0)
    stages[:, 0, :17] = 1.8
    stages[:, 1, :17] = 0.0
    modes = (stages[:, 0] + stages[:, 1]) / 2
    assert settle_cycles(modes, VCM, COMMON_MODE_WINDOW) == 0
    assert startup_counts(stages, volts, 0.0, VCM) == {"swing": 17, "common_mode": 0, "mean": 0, "all": 17}


def test_a_dout_mean_off_by_more_than_the_limit_counts_while_the_outputs_are_in_range():
    # DOUT 5 for 30 cycles, then 4, at a 1 mV input: the mean from cycle n is
    # 0.2 V (30 - n) / 100 - 1 mV, above 8 mV up to cycle 25
    stages = stages_of(np.zeros((2, RECORD)))
    volts = dac_volts(np.r_[np.full(30, 5), np.full(RECORD - 30, 4)])
    assert startup_counts(stages, volts, 0.001, VCM) == {"swing": 0, "common_mode": 0, "mean": 26, "all": 26}


def test_the_mean_of_the_last_window_covers_the_cycles_after_it():
    # a DOUT stuck at 5 in the last 20 cycles leaves the last window 40 mV off
    volts = dac_volts(np.r_[np.full(RECORD - 20, 4), np.full(20, 5)])
    inside = mean_inside(volts, 0.0)
    assert inside.size == RECORD
    assert not inside[-1]
    assert startup_counts(stages_of(np.zeros((2, RECORD))), volts, 0.0, VCM)["mean"] == RECORD + 1


@pytest.mark.parametrize("first, second", [(9, 14), (14, 9)])
def test_the_later_integrator_sets_the_swing_count(first, second):
    stages, volts = settled_record(0.0)
    widen(stages, 0, first, SWING + 0.2)
    widen(stages, 1, second, -SWING - 0.2)
    assert startup_counts(stages, volts, 0.0, VCM)["swing"] == 14


@pytest.mark.parametrize("first, second", [(6, 11), (11, 6)])
def test_the_later_integrator_sets_the_common_mode_count(first, second):
    stages, volts = settled_record(0.0)
    stages[0, :, :first] += 0.03
    stages[1, :, :second] -= 0.03
    assert startup_counts(stages, volts, 0.0, VCM)["common_mode"] == 11


@pytest.mark.parametrize("swing, mode", [(8, 19), (19, 8)])
def test_the_latest_criterion_sets_the_count(swing, mode):
    stages, volts = settled_record(0.0)
    widen(stages, 0, swing, SWING + 0.2)
    stages[1, :, :mode] += 0.03
    counts = startup_counts(stages, volts, 0.0, VCM)
    assert (counts["swing"], counts["common_mode"], counts["all"]) == (swing, mode, 19)


def test_too_few_or_mismatched_cycles_fail():
    stages, volts = settled_record(0.0)
    with pytest.raises(MeasureError):
        startup_counts(stages[:, :, :MEAN_CYCLES - 1], volts[:MEAN_CYCLES - 1], 0.0, VCM)
    with pytest.raises(MeasureError):
        startup_counts(stages, volts[:-1], 0.0, VCM)
    with pytest.raises(MeasureError):
        startup_counts(stages[:, :, :0], volts[:0], 0.0, VCM)
    with pytest.raises(MeasureError):
        startup_counts(stages[:, :1], volts, 0.0, VCM)


# ------------------------------------------------------------------------------
# Records on disk
# ------------------------------------------------------------------------------
OUTPUTS = ["v(xdut.out1p)", "v(xdut.out1n)", "v(xdut.out2p)", "v(xdut.out2n)"]
BITS = ["v(dout0)", "v(dout1)", "v(dout2)", "v(dout3)"]


def write_table(path, names, time, columns):
    lines = [" time " + " ".join(names)]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in np.column_stack([time] + list(columns))]
    path.write_text("\n".join(lines) + "\n")


def write_record(folder, stages, volts, supply=1.8):
    """outputs.txt and dout.txt with each cycle's values held from 10 % to 95 % of it, after the ramp
    cycles, in which the outputs sit at 0 V and every DOUT bit at half the supply."""
    cycles = RAMP_CYCLES + len(volts)
    starts = TSTART + np.arange(cycles) * PERIOD
    time = np.r_[0.0, np.ravel(np.column_stack([starts + 0.1 * PERIOD, starts + 0.95 * PERIOD]))]

    def held(after_ramp, during_ramp):
        values = np.r_[np.full(RAMP_CYCLES, during_ramp), after_ramp]
        return np.r_[during_ramp, np.repeat(values, 2)]

    outputs = [held(stages[stage, side], 0.0) for stage in (0, 1) for side in (0, 1)]
    codes = np.rint((np.asarray(volts) / 0.8 + 1) * 4).astype(int)
    bits = [held(supply * ((codes >> weight) & 1), supply / 2) for weight in range(4)]
    write_table(folder / "outputs.txt", OUTPUTS, time, outputs)
    write_table(folder / "dout.txt", BITS, time, bits)
    return cycles


def measure(folder, cycles, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["startup_bench", "--folder", str(folder), "--cycles", str(cycles), "--supply", "1.8"])
    return dict(line.split(" = ") for line in run())


def railed_record(cycles):
    stages, volts = settled_record(0.0)
    stages[:, 0, :cycles] = 1.8
    stages[:, 1, :cycles] = 0.0
    return stages, volts


def test_the_bench_record_counts_from_the_end_of_the_ramp(tmp_path, monkeypatch):
    cycles = write_record(tmp_path, *railed_record(17))
    figures = measure(tmp_path, cycles, monkeypatch)
    assert figures["settle_cycles"] == "17"
    assert figures["settle_cycles_swing"] == "17"
    assert figures["settle_cycles_common_mode"] == "0"
    assert figures["settle_cycles_mean"] == "0"
    assert figures["cycles_after_ramp"] == str(RECORD)


def test_the_last_mean_error_is_signed_in_percent_of_full_scale(tmp_path, monkeypatch):
    # DOUT 5 in the last 8 cycles puts the last window's mean 0.2 V x 36 / 256 high, 3.52 % of full scale
    stages = stages_of(np.zeros((2, RECORD)))
    volts = dac_volts(np.r_[np.full(RECORD - 8, 4), np.full(8, 5)])
    figures = measure(tmp_path, write_record(tmp_path, stages, volts), monkeypatch)
    assert float(figures["last_mean_error_pct"]) == pytest.approx(0.2 * 36 / 256 / 0.8 * 100, abs=1e-4)

    volts = dac_volts(np.r_[np.full(RECORD - 8, 4), np.full(8, 3)])
    figures = measure(tmp_path, write_record(tmp_path, stages, volts), monkeypatch)
    assert float(figures["last_mean_error_pct"]) == pytest.approx(-0.2 * 36 / 256 / 0.8 * 100, abs=1e-4)


@pytest.mark.parametrize("name, column", [("outputs.txt", "v(xdut.out2n)"), ("dout.txt", "v(dout3)")])
def test_a_missing_column_fails(tmp_path, monkeypatch, name, column):
    cycles = write_record(tmp_path, *railed_record(17))
    path = tmp_path / name
    rows = [line.split() for line in path.read_text().splitlines()]
    index = rows[0].index(column)
    path.write_text("\n".join(" ".join(row[:index] + row[index + 1:]) for row in rows) + "\n")
    with pytest.raises(MeasureError):
        measure(tmp_path, cycles, monkeypatch)


@pytest.mark.parametrize("name", ["outputs.txt", "dout.txt"])
def test_an_empty_or_absent_record_fails(tmp_path, monkeypatch, name):
    cycles = write_record(tmp_path, *railed_record(17))
    (tmp_path / name).write_text("")
    with pytest.raises(MeasureError):
        measure(tmp_path, cycles, monkeypatch)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError):
        measure(tmp_path, cycles, monkeypatch)


@pytest.mark.parametrize("name", ["outputs.txt", "dout.txt"])
def test_a_garbled_line_fails(tmp_path, monkeypatch, name):
    cycles = write_record(tmp_path, *railed_record(17))
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        measure(tmp_path, cycles, monkeypatch)


def test_a_record_too_short_for_the_ramp_and_the_mean_fails(tmp_path, monkeypatch):
    stages, volts = settled_record(0.0)
    cycles = write_record(tmp_path, stages, volts)
    with pytest.raises(MeasureError):
        measure(tmp_path, RAMP_CYCLES, monkeypatch)
    with pytest.raises(MeasureError):
        measure(tmp_path, RAMP_CYCLES + MEAN_CYCLES - 1, monkeypatch)
    with pytest.raises(MeasureError):
        measure(tmp_path, cycles + 1, monkeypatch)
