# ==============================================================================
# waves.py    reads ngspice wrdata tables and samples them per cycle
# ==============================================================================
import math

import numpy as np


class MeasureError(Exception):
    """The input can't give a figure."""


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names = [name.lower() for name in lines[0]]
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path} has a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} has ragged or non-finite rows")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"no column {name}; there are {', '.join(table)}") from None


def sample(table, name, times):
    """Linear interpolation of one column at the given times, all inside the record."""
    time, values = column(table, "time"), column(table, name)
    times = np.asarray(times, dtype=float)
    if times.size == 0 or times.min() < time[0] or times.max() > time[-1]:
        raise MeasureError(f"sample times of {name} fall outside the record")
    return np.interp(times, time, values)


def cycle_times(start, period, count, phase):
    """One time in each clock cycle, phase being the fraction of the period after its start."""
    if not (period > 0 and count > 0 and 0 <= phase < 1):
        raise MeasureError("a cycle needs a positive period and count, and a phase from 0 to 1")
    return start + (np.arange(count) + phase) * period


def codes(table, bits, times, supply):
    """The unsigned number on the bit columns (bits[0] is the LSB) at each time.

    A bit that sits between 30 % and 70 % of the supply is undecided, and fails.
    """
    total = np.zeros(len(times), dtype=int)
    for weight, name in enumerate(bits):
        level = sample(table, name, times) / supply
        undecided = (level > 0.3) & (level < 0.7)
        if np.any(undecided):
            raise MeasureError(f"{name} is undecided at {np.count_nonzero(undecided)} samples")
        total += (level >= 0.5).astype(int) << weight
    return total


def dac_volts(code, levels=9, full_scale=0.8):
    """The differential value that a thermometer count feeds back: 0 is -full scale, levels - 1 is +full scale."""
    code = np.asarray(code)
    if np.any((code < 0) | (code > levels - 1)):
        raise MeasureError(f"a code lies outside 0 to {levels - 1}")
    return (2.0 * code / (levels - 1) - 1.0) * full_scale


def figure(name, value):
    """One line that the sign-off reads, or a failure when there is no finite value."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} has no finite value")
    return f"{name} = {value:.6g}"
