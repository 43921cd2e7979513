# ==============================================================================
# spectrum.py    windowed FFT figures of long model records
# ==============================================================================
import argparse
import math

import numpy as np

from .bitstream import main
from .waves import MeasureError, dac_volts, figure

HARRIS      = (0.35875, 0.48829, 0.14128, 0.01168)
HALFWIDTH   = 5
MIN_SAMPLES = 64
FS          = 1.28e6
FULL_SCALE  = 0.8
DECIMATION  = 32


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------
def record(values, minimum=MIN_SAMPLES):
    """A finite one-dimensional float record of at least minimum samples."""
    if values is None:
        raise MeasureError("no record was given")
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("the record holds something that is not a number") from None
    if values.ndim != 1:
        raise MeasureError(f"the record must be one-dimensional, not of shape {values.shape}")
    if values.size < minimum:
        raise MeasureError(f"the record holds {values.size} samples and needs at least {minimum}")
    if not np.all(np.isfinite(values)):
        raise MeasureError("the record holds a value that is not a finite number")
    return values


def rate(fs):
    if not (isinstance(fs, (int, float, np.number)) and math.isfinite(fs) and fs > 0):
        raise MeasureError(f"the sample rate must be a positive number, not {fs}")
    return float(fs)


def frequency_of(name, value, fs):
    if not (isinstance(value, (int, float, np.number)) and math.isfinite(value) and 0 <= value <= fs / 2):
        raise MeasureError(f"{name} = {value} lies outside 0 to fs/2 = {fs / 2:g}")
    return float(value)


# ------------------------------------------------------------------------------
# Window and spectrum
# ------------------------------------------------------------------------------
def blackman_harris(n):
    """The 4-term Blackman-Harris window of n samples."""
    # The periodic form is used because the FFT takes the record as one period
    # of a repeating signal. A tone exactly on a bin then leaks into no bin
    # farther than three away, and the gains below hold exactly.
    if not isinstance(n, (int, np.integer)) or n < 1:
        raise MeasureError(f"a window needs a positive whole length, not {n}")
    phase = 2 * np.pi * np.arange(n) / n
    return (HARRIS[0] - HARRIS[1] * np.cos(phase) + HARRIS[2] * np.cos(2 * phase)
            - HARRIS[3] * np.cos(3 * phase))


def power_spectrum(values, fs):
    """One-sided power per bin (V^2) of the mean-free windowed record, with its bin frequencies.

    The scale takes the window's noise gain, so white noise of variance s^2 sums
    to s^2 over all bins and a sine of amplitude A sums to A^2/2 over its main lobe.
    """
    values = record(values)
    fs = rate(fs)
    window = blackman_harris(values.size)
    spectrum = np.fft.rfft((values - np.mean(values)) * window)

    powers = 2 * np.abs(spectrum) ** 2 / (values.size * np.sum(window ** 2))
    powers[0] /= 2
    if values.size % 2 == 0:
        powers[-1] /= 2
    return np.fft.rfftfreq(values.size, 1 / fs), powers


def tone_bins(frequency, fs, n, halfwidth=HALFWIDTH):
    """Bins of the main lobe of a tone, centred on its nearest bin and clipped to 0..n/2."""
    # The Blackman-Harris main lobe spans 4 bins either side of the tone, which
    # can sit half a bin from its nearest bin, so 5 bins either side hold the
    # whole lobe at any offset.
    fs = rate(fs)
    frequency = frequency_of("the tone frequency", frequency, fs)
    if not isinstance(n, (int, np.integer)) or n < 1:
        raise MeasureError(f"a record length must be a positive whole number, not {n}")
    if not isinstance(halfwidth, (int, np.integer)) or halfwidth < 0:
        raise MeasureError(f"a lobe half-width must be a whole number of bins, not {halfwidth}")
    centre = int(round(frequency * n / fs))
    return np.arange(max(centre - halfwidth, 0), min(centre + halfwidth, n // 2) + 1)


def lobe(frequency, fs, n):
    """Main-lobe bins of a tone that can be read, being clear of DC's lobe and of fs/2."""
    bins = tone_bins(frequency, fs, n)
    if bins[0] <= HALFWIDTH or bins[-1] >= n // 2 or bins.size != 2 * HALFWIDTH + 1:
        raise MeasureError(f"a tone at {frequency:g} Hz lies too close to DC or fs/2 to be read in {n} samples")
    return bins


def band_bins(band, fs, n):
    """Bins from the first one clear of DC's main lobe up to the band edge."""
    band = frequency_of("the band", band, fs)
    bins = np.arange(HALFWIDTH + 1, int(np.floor(band * n / fs + 1e-9)) + 1)
    if bins.size == 0:
        raise MeasureError(f"a band of {band:g} Hz holds no bins clear of DC in {n} samples")
    return bins


def signal_and_band(values, fs, fin, band):
    fs = rate(fs)
    frequencies, powers = power_spectrum(values, fs)
    n = np.asarray(values).size
    inside = band_bins(band, fs, n)
    fin = frequency_of("fin", fin, fs)
    if fin > band:
        raise MeasureError(f"fin = {fin:g} Hz lies above the band of {band:g} Hz")
    signal = lobe(fin, fs, n)

    power = float(np.sum(powers[signal]))
    if power == 0:
        raise MeasureError(f"the record holds no tone at {fin:g} Hz")
    return powers, signal, inside, power


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def sndr_db(values, fs, fin, band):
    """Signal over noise and distortion, the signal's main lobe against all other bins in band."""
    # A tone off its bin leaks about -87 dBc into the band through the window's
    # sidelobes. Keep fin on a bin where SNDR above 85 dB is to be read.
    powers, signal, inside, power = signal_and_band(values, fs, fin, band)
    noise = float(np.sum(powers[np.setdiff1d(inside, signal)]))
    if noise == 0:
        raise MeasureError("the band holds exactly no noise, so the record can't be a conversion")
    return 10 * np.log10(power / noise)


def sfdr_db(values, fs, fin, band):
    """Signal over the largest other in-band component, each summed over the main lobe of its peak."""
    powers, signal, inside, power = signal_and_band(values, fs, fin, band)

    # sum every lobe without the bins of the signal or of DC
    others = powers.copy()
    others[signal] = 0
    others[:HALFWIDTH + 1] = 0
    sums = np.convolve(others, np.ones(2 * HALFWIDTH + 1), mode="same")

    # local peaks in band, outside the signal's lobe
    candidates = np.setdiff1d(inside, signal)
    candidates = candidates[candidates < powers.size - 1]
    peaks = candidates[(powers[candidates] >= powers[candidates - 1]) & (powers[candidates] >= powers[candidates + 1])]
    if peaks.size == 0 or np.max(sums[peaks]) == 0:
        raise MeasureError("the band holds no component besides the signal")
    return 10 * np.log10(power / float(np.max(sums[peaks])))


def tone_dbfs(values, fs, frequency, full_scale=FULL_SCALE):
    """Power of the component at a frequency, in dB against a sine of amplitude full_scale."""
    if not (isinstance(full_scale, (int, float, np.number)) and math.isfinite(full_scale) and full_scale > 0):
        raise MeasureError(f"the full scale must be a positive number, not {full_scale}")
    fs = rate(fs)
    frequency = frequency_of("the tone frequency", frequency, fs)
    _, powers = power_spectrum(values, fs)
    power = float(np.sum(powers[lobe(frequency, fs, np.asarray(values).size)]))
    if power == 0:
        raise MeasureError(f"the record holds exactly no power at {frequency:g} Hz")
    return 10 * np.log10(power / (full_scale ** 2 / 2))


def sinc3_mean(values, length=DECIMATION):
    """Mean of the sinc3 decimator's output, as a trim procedure averages it.

    The decimator starts from reset and gives one output at the end of every
    block of length inputs. The first three outputs, in which the filter fills,
    are dropped.
    """
    if not isinstance(length, (int, np.integer)) or length < 1:
        raise MeasureError(f"a decimation length must be a positive whole number, not {length}")
    values = record(values, 4 * length)
    kernel = np.ones(length) / length
    kernel = np.convolve(np.convolve(kernel, kernel), kernel)
    causal = np.convolve(values, kernel)[:values.size]
    return float(np.mean(causal[length - 1::length][3:]))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def read_record(path, volts=False, full_scale=FULL_SCALE):
    """One number per line, as DOUT codes 0..8 or, with volts, as differential volts."""
    try:
        with open(path) as stream:
            lines = [line.strip() for line in stream]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    numbers = []
    for index, line in enumerate(lines, 1):
        if not line:
            continue
        try:
            numbers.append(float(line))
        except ValueError:
            raise MeasureError(f"{path} line {index} is not a number: {line[:40]!r}") from None
    values = record(numbers)
    if volts:
        return values
    if np.any(values != np.round(values)):
        raise MeasureError(f"{path} holds a code that is not a whole number")
    return dac_volts(values.astype(int), full_scale=full_scale)


def run(argv=None):
    parser = argparse.ArgumentParser(description="SNDR and SFDR of one record")
    parser.add_argument("file")
    parser.add_argument("--fin", type=float, required=True)
    parser.add_argument("--band", type=float, required=True)
    parser.add_argument("--fs", type=float, default=FS)
    parser.add_argument("--full-scale", type=float, default=FULL_SCALE)
    parser.add_argument("--volts", action="store_true", help="the file holds volts, not DOUT codes")
    options = parser.parse_args(argv)

    values = read_record(options.file, options.volts, options.full_scale)
    yield figure("sndr_db", sndr_db(values, options.fs, options.fin, options.band))
    yield figure("sfdr_db", sfdr_db(values, options.fs, options.fin, options.band))
    yield figure("signal_dbfs", tone_dbfs(values, options.fs, options.fin, options.full_scale))


if __name__ == "__main__":
    main(run)
