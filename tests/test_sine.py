# ==============================================================================
# test_sine.py    tests of the sinc3 filter, sine fit and SINAD
# ==============================================================================
import numpy as np
import pytest

from measure.sine import fit_sine, running_sinc3, sinad_db, sinc3_gain
from measure.waves import MeasureError

FREQUENCY = 6400 / 1.28e6


def test_sinc3_passes_dc_and_has_its_length():
    out = running_sinc3(np.full(200, 0.3), 32)
    assert out.size == 200 - 3 * 31
    assert np.allclose(out, 0.3)


def test_sinc3_gain_matches_a_filtered_tone():
    index = np.arange(4000)
    out = running_sinc3(np.sin(2 * np.pi * FREQUENCY * index), 32)
    amplitude, _, _, _ = fit_sine(out, FREQUENCY)
    assert amplitude == pytest.approx(sinc3_gain(FREQUENCY, 32), rel=1e-3)
    assert sinc3_gain(FREQUENCY, 32) == pytest.approx(0.8806, abs=2e-3)


def test_sinc3_nulls_its_first_notch():
    index = np.arange(2000)
    out = running_sinc3(np.sin(2 * np.pi * index / 32), 32)
    assert np.max(np.abs(out)) < 1e-9


def test_fit_finds_amplitude_phase_and_offset():
    index = np.arange(300)
    values = 0.25 * np.cos(2 * np.pi * FREQUENCY * index + 0.6) - 0.05
    amplitude, phase, offset, residual = fit_sine(values, FREQUENCY)
    assert amplitude == pytest.approx(0.25, rel=1e-9)
    assert phase == pytest.approx(0.6, abs=1e-9)
    assert offset == pytest.approx(-0.05, abs=1e-12)
    assert np.max(np.abs(residual)) < 1e-12


def test_fit_tells_the_sign_of_the_offset_and_the_phase():
    index = np.arange(300)
    _, phase, offset, _ = fit_sine(0.2 * np.cos(2 * np.pi * FREQUENCY * index - 0.6) + 0.05, FREQUENCY)
    assert offset == pytest.approx(0.05, abs=1e-12)
    assert phase == pytest.approx(-0.6, abs=1e-9)


def test_sinad_of_a_tone_with_known_noise():
    # White noise of sigma leaves sigma^2 * sum(h^2) after the filter.
    generator = np.random.default_rng(7)
    index, sigma, amplitude = np.arange(240000), 1e-3, 0.4
    values = amplitude * np.sin(2 * np.pi * FREQUENCY * index) + generator.normal(0, sigma, index.size)
    impulse = running_sinc3(np.r_[np.zeros(93), 1.0, np.zeros(93)], 32)
    expected = 10 * np.log10((amplitude * sinc3_gain(FREQUENCY)) ** 2 / 2 / (sigma ** 2 * np.sum(impulse ** 2)))
    found, input_amplitude = sinad_db(values, FREQUENCY)
    assert found == pytest.approx(expected, abs=0.3)
    assert input_amplitude == pytest.approx(amplitude, rel=2e-3)


def test_sinad_moves_6_db_with_twice_the_tone():
    generator = np.random.default_rng(3)
    index = np.arange(20000)
    noise = generator.normal(0, 1e-3, index.size)
    low, _ = sinad_db(0.2 * np.sin(2 * np.pi * FREQUENCY * index) + noise, FREQUENCY)
    high, _ = sinad_db(0.4 * np.sin(2 * np.pi * FREQUENCY * index) + noise, FREQUENCY)
    assert high - low == pytest.approx(6.02, abs=0.1)


def test_short_flat_or_garbled_records_fail():
    with pytest.raises(MeasureError):
        running_sinc3(np.zeros(50), 32)
    with pytest.raises(MeasureError):
        sinad_db(np.zeros(400), FREQUENCY)
    with pytest.raises(MeasureError):
        sinad_db(np.r_[np.sin(2 * np.pi * FREQUENCY * np.arange(399)), np.nan], FREQUENCY)
    with pytest.raises(MeasureError):
        fit_sine(np.zeros(100), 0.6)
