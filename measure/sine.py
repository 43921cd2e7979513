# ==============================================================================
# sine.py    SINAD of a bitstream by running sinc3 and sine fit
# ==============================================================================
import numpy as np

from .waves import MeasureError


def running_sinc3(values, length=32):
    """Three cascaded moving averages of the given length, at the full rate, with unity DC gain.

    Only outputs whose whole window lies inside the record are returned.
    """
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("the record holds a value that is not a finite number")
    if length < 1 or values.size < 3 * (length - 1) + 1:
        raise MeasureError(f"a running sinc3 of length {length} needs at least {3 * (length - 1) + 1} samples")
    window = np.ones(length) / length
    for _ in range(3):
        values = np.convolve(values, window, mode="valid")
    return values


def sinc3_gain(frequency, length=32):
    """Magnitude of the running sinc3 at a frequency in cycles per sample."""
    if frequency == 0:
        return 1.0
    return abs(np.sin(np.pi * frequency * length) / (length * np.sin(np.pi * frequency))) ** 3


def fit_sine(values, frequency):
    """Least-squares amplitude, phase and offset at a known frequency (cycles per sample).

    Returns (amplitude, phase, offset, residual).
    """
    values = np.asarray(values, dtype=float)
    if values.size < 8:
        raise MeasureError("a sine fit needs at least 8 samples")
    if not 0 < frequency < 0.5:
        raise MeasureError("the fit frequency must lie between 0 and half the sample rate")
    index = np.arange(values.size)
    basis = np.column_stack([np.cos(2 * np.pi * frequency * index), np.sin(2 * np.pi * frequency * index), np.ones(values.size)])
    (cosine, sine, offset), *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ np.array([cosine, sine, offset])
    return float(np.hypot(cosine, sine)), float(np.arctan2(-sine, cosine)), float(offset), residual


def sinad_db(values, frequency, length=32):
    """SINAD of a record of DAC values: the fitted tone's power against everything else."""
    filtered = running_sinc3(values, length)
    amplitude, _, _, residual = fit_sine(filtered, frequency)
    noise = float(np.mean(residual ** 2))
    if amplitude == 0:
        raise MeasureError("the record holds no tone")
    if noise == 0:
        raise MeasureError("the residual is exactly zero, so the record can't be a conversion")
    return 10 * np.log10(amplitude ** 2 / 2 / noise), amplitude / sinc3_gain(frequency, length)
