# ==============================================================================
# test_spectrum.py    tests of the windowed FFT figures and sinc3 mean
# ==============================================================================
import os
import subprocess
import sys

import numpy as np
import pytest

from measure.spectrum import (blackman_harris, power_spectrum, read_record, run, sfdr_db, sinc3_mean, sndr_db,
                              tone_bins, tone_dbfs)
from measure.waves import MeasureError, dac_volts

FS     = 1.28e6
N      = 2 ** 16
BIN    = FS / N
BAND   = 10e3
INDEX  = np.arange(N)
ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def tone(amplitude, bins, phase=0.0):
    return amplitude * np.sin(2 * np.pi * bins * INDEX / N + phase)


def with_harmonics(bins, second_dbc, third_dbc, amplitude=0.5):
    return (tone(amplitude, bins) + tone(amplitude * 10 ** (second_dbc / 20), 2 * bins, 0.4)
            + tone(amplitude * 10 ** (third_dbc / 20), 3 * bins, 1.1))


def quantised_sine(seed=5):
    # dither of a tenth of a volt keeps the quantisation error noise-like
    generator = np.random.default_rng(seed)
    analog = tone(0.6, 101) + generator.normal(0, 0.1, N)
    return np.clip(np.round((analog / 0.8 + 1) * 4), 0, 8).astype(int), analog


# ------------------------------------------------------------------------------
# Window and scale
# ------------------------------------------------------------------------------
def test_the_window_is_the_periodic_four_term_form():
    window = blackman_harris(16)
    assert window[0] == pytest.approx(0.35875 - 0.48829 + 0.14128 - 0.01168, abs=1e-12)
    assert window[8] == pytest.approx(1.0, abs=1e-12)
    assert window[1] == pytest.approx(window[15], abs=1e-12)
    assert np.sum(window) == pytest.approx(16 * 0.35875, rel=1e-12)


def test_tone_and_noise_powers_sum_to_their_true_values():
    generator = np.random.default_rng(11)
    sigma = 2e-3
    _, noise = power_spectrum(generator.normal(0, sigma, N), FS)
    assert np.sum(noise) == pytest.approx(sigma ** 2, rel=0.02)
    for bins in (1001, 1234.4):
        frequencies, powers = power_spectrum(tone(0.3, bins), FS)
        lobe = tone_bins(bins * BIN, FS, N)
        assert np.sum(powers[lobe]) == pytest.approx(0.3 ** 2 / 2, rel=1e-6)
        assert frequencies[lobe[5]] == pytest.approx(round(bins) * BIN)


def test_the_lobe_is_centred_on_the_nearest_bin_and_clipped_at_the_ends():
    assert list(tone_bins(100.4 * BIN, FS, N)) == list(range(95, 106))
    assert list(tone_bins(100.6 * BIN, FS, N)) == list(range(96, 107))
    assert list(tone_bins(2 * BIN, FS, N)) == list(range(0, 8))
    assert tone_bins(FS / 2, FS, N)[-1] == N // 2


# ------------------------------------------------------------------------------
# SNDR
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("bins", [1001, 1234.4])
def test_sndr_of_a_tone_in_white_noise(bins):
    # A wide band keeps the scatter of the noise estimate near 0.05 dB.
    generator = np.random.default_rng(21)
    amplitude, sigma, band = 0.5, 1e-3, FS / 4
    values = tone(amplitude, bins) + generator.normal(0, sigma, N)
    expected = 10 * np.log10(amplitude ** 2 / 2 / (sigma ** 2 * band / (FS / 2)))
    assert sndr_db(values, FS, bins * BIN, band) == pytest.approx(expected, abs=0.3)


def test_sndr_in_the_signal_band():
    generator = np.random.default_rng(4)
    values = tone(0.4, 101) + generator.normal(0, 1e-4, N)
    expected = 10 * np.log10(0.4 ** 2 / 2 / (1e-8 * BAND / (FS / 2)))
    assert sndr_db(values, FS, 101 * BIN, BAND) == pytest.approx(expected, abs=1.0)


# ------------------------------------------------------------------------------
# SFDR
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("second, third", [(-80, -90), (-90, -80)])
@pytest.mark.parametrize("bins", [101, 150.25])
def test_sfdr_takes_the_larger_harmonic_whatever_its_order(bins, second, third):
    # at 150.25 bins the second harmonic falls halfway between two bins
    values = with_harmonics(bins, second, third)
    assert sfdr_db(values, FS, bins * BIN, BAND) == pytest.approx(80, abs=0.3)


def test_sfdr_of_a_spur_beside_noise():
    generator = np.random.default_rng(8)
    values = with_harmonics(101, -120, -75) + generator.normal(0, 1e-6, N)
    assert sfdr_db(values, FS, 101 * BIN, BAND) == pytest.approx(75, abs=0.3)


# ------------------------------------------------------------------------------
# Tone level
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("bins", [1001, 1000.5])
def test_a_half_scale_tone_reads_minus_6_dbfs(bins):
    assert tone_dbfs(tone(0.4, bins), FS, bins * BIN, 0.8) == pytest.approx(-6.02, abs=0.1)


def test_a_small_spur_beside_a_large_tone():
    values = tone(0.4, 1000.5) + tone(0.8 * 1e-5, 1025.3)
    assert tone_dbfs(values, FS, 1025.3 * BIN, 0.8) == pytest.approx(-100, abs=1.0)


# ------------------------------------------------------------------------------
# Codes and volts
# ------------------------------------------------------------------------------
def test_codes_and_volts_give_the_same_figures(tmp_path):
    codes, analog = quantised_sine()
    (tmp_path / "codes.txt").write_text("".join(f"{code}\n" for code in codes))
    (tmp_path / "volts.txt").write_text("".join(f"{volt:.17g}\n" for volt in dac_volts(codes)))
    arguments = ["--fin", str(101 * BIN), "--band", str(BAND)]

    from_codes = list(run([str(tmp_path / "codes.txt"), *arguments]))
    from_volts = list(run([str(tmp_path / "volts.txt"), "--volts", *arguments]))
    assert from_codes == from_volts
    assert [line.split(" = ")[0] for line in from_codes] == ["sndr_db", "sfdr_db", "signal_dbfs"]
    assert float(from_codes[2].split(" = ")[1]) == pytest.approx(20 * np.log10(0.6 / 0.8), abs=0.2)

    # code 8 must read as +full scale, so the read record follows the input
    assert np.corrcoef(read_record(tmp_path / "codes.txt"), analog)[0, 1] > 0.9


# ------------------------------------------------------------------------------
# sinc3 mean
# ------------------------------------------------------------------------------
def first_order_loop(level, cycles):
    state, codes = 0.0, np.zeros(cycles, dtype=int)
    for cycle in range(cycles):
        codes[cycle] = min(max(round(state / 0.2) + 4, 0), 8)
        state += level - (codes[cycle] - 4) * 0.2
    return codes


def test_sinc3_mean_of_a_constant():
    assert sinc3_mean(np.full(1000, 0.3137)) == pytest.approx(0.3137, abs=1e-12)
    assert sinc3_mean(np.full(1000, 0.3137), 16) == pytest.approx(0.3137, abs=1e-12)


@pytest.mark.parametrize("level", [0.3137, -0.6512])
def test_sinc3_mean_of_a_delta_sigma_stream(level):
    volts = dac_volts(first_order_loop(level, 8192))
    assert np.all(np.isin(np.round(volts, 9), np.round(np.linspace(-0.8, 0.8, 9), 9)))
    assert sinc3_mean(volts) == pytest.approx(level, abs=1e-3)


def test_sinc3_mean_needs_one_output_after_the_start_up():
    assert sinc3_mean(np.full(4 * 32, -0.2)) == pytest.approx(-0.2, abs=1e-12)
    with pytest.raises(MeasureError):
        sinc3_mean(np.full(4 * 32 - 1, -0.2))
    with pytest.raises(MeasureError):
        sinc3_mean(np.full(3 * 32, -0.2))


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------
GOOD = tone(0.4, 101) + np.random.default_rng(1).normal(0, 1e-4, N)
BAD = {
    "missing": None,
    "empty":   [],
    "short":   GOOD[:32],
    "nan":     np.r_[GOOD[:-1], np.nan],
    "shape":   GOOD.reshape(2, -1),
    "text":    ["a"] * 100,
}


@pytest.mark.parametrize("name", BAD)
def test_bad_records_fail(name):
    values = BAD[name]
    for measure in (lambda: power_spectrum(values, FS), lambda: sndr_db(values, FS, 101 * BIN, BAND),
                    lambda: sfdr_db(values, FS, 101 * BIN, BAND), lambda: tone_dbfs(values, FS, 101 * BIN),
                    lambda: sinc3_mean(values)):
        with pytest.raises(MeasureError):
            measure()


def test_bad_frequencies_and_bands_fail():
    for fin, band in [(-1.0, BAND), (FS, BAND), (np.nan, BAND), (101 * BIN, 0.0), (101 * BIN, FS),
                      (101 * BIN, 3 * BIN), (20e3, BAND), (2 * BIN, BAND)]:
        with pytest.raises(MeasureError):
            sndr_db(GOOD, FS, fin, band)
        with pytest.raises(MeasureError):
            sfdr_db(GOOD, FS, fin, band)
    for frequency in (-1.0, FS, 2 * BIN):
        with pytest.raises(MeasureError):
            tone_dbfs(GOOD, FS, frequency)
    with pytest.raises(MeasureError):
        tone_bins(FS, FS, N)
    with pytest.raises(MeasureError):
        power_spectrum(GOOD, 0.0)
    with pytest.raises(MeasureError):
        sndr_db(np.zeros(N), FS, 101 * BIN, BAND)


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.spectrum", *arguments, "--fin", "1972.66", "--band", "10000"],
                          cwd=ROOT, capture_output=True, text=True)


def test_the_command_fails_on_a_missing_or_garbled_file(tmp_path):
    missing = command(str(tmp_path / "absent.txt"))
    assert missing.returncode != 0 and "absent.txt" in missing.stderr

    garbled = tmp_path / "garbled.txt"
    codes, _ = quantised_sine()
    garbled.write_text("".join(f"{code}\n" for code in codes[:1000]) + "x\n" + "".join(f"{code}\n" for code in codes[1000:]))
    result = command(str(garbled))
    assert result.returncode != 0 and "line 1001" in result.stderr
    assert "sndr_db" not in result.stdout

    # codes outside 0..8 or between codes are not a DOUT record
    for text in ("9\n", "4.5\n"):
        bad = tmp_path / "bad.txt"
        bad.write_text("".join(f"{code}\n" for code in codes[:-1]) + text)
        assert command(str(bad)).returncode != 0


def test_the_command_prints_its_figures(tmp_path):
    codes, _ = quantised_sine()
    good = tmp_path / "codes.txt"
    good.write_text("".join(f"{code}\n" for code in codes))
    result = command(str(good))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0].startswith("sndr_db = ")
