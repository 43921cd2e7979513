# ==============================================================================
# stress.py    largest MOSFET terminal voltage of a transient
# ==============================================================================
import os
import re

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

from .bitstream import arguments, main
from .waves import MeasureError, figure

# "1234 : m.xdut.xint1.xmsw.msky130_fd_pr__nfet_01v8 drain gate source bulk model ..."
DEVICE = re.compile(r"^\s*\d+\s*:\s*(m\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+")
GROUND = "0"
PAIRS = (("gate-source", 1, 2), ("gate-drain", 1, 0), ("drain-source", 0, 2))

# A logic output kicks past its rail for a fraction of a nanosecond at each
# edge, through its own gate's overlap capacitance; oxide and hot-carrier wear
# follow the level that a pair holds, so the level held for 1 ns is judged.
HOLD = 1e-9


def read_devices(text):
    """Name, drain, gate and source of each MOSFET in ngspice's expanded listing."""
    devices = []
    for line in text.splitlines():
        found = DEVICE.match(line)
        if found:
            name, drain, gate, source, _ = found.groups()
            devices.append((name, drain.lower(), gate.lower(), source.lower()))
    if not devices:
        raise MeasureError("the listing holds no MOSFET")
    return devices


def read_raw(path):
    """Vectors of a real binary ngspice raw file, by lower-case name without v( )."""
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    for index, line in enumerate(header):
        if line.startswith("Variables:"):
            for entry in header[index + 1:]:
                words = entry.split()
                if len(words) >= 3:
                    names.append(re.sub(r"^v\((.*)\)$", r"\1", words[1].lower()))
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path} has no variable or point count") from None
    if "complex" in fields.get("Flags", "") or len(names) != count:
        raise MeasureError(f"{path} is complex or lists {len(names)} of {count} variables")
    values = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype="<f8")
    if values.size != count * points or points < 2:
        raise MeasureError(f"{path} holds {values.size} values, not {count} x {points}")
    table = values.reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} has non-finite values")
    return {name: table[:, index] for index, name in enumerate(names)}


def held(time, volts, window):
    """The largest level that volts holds through a whole window of time, on a grid of window / 20."""
    step = window / 20
    if time[-1] - time[0] < window:
        raise MeasureError("the record is shorter than the hold window")
    grid = np.arange(time[0], time[-1] + step / 2, step)
    level = np.interp(grid, time, volts)
    return float(sliding_window_view(level, 21).min(axis=1).max())


def worst_pair(devices, vectors, window=HOLD, after=0.0, floor=0.0):
    """The largest terminal-pair voltage held for window seconds after the time after, with its
    device and pair. Pairs whose peak stays under floor are not searched further."""
    time = vectors["time"]
    keep = time >= after
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"the record holds no points after {after} s")
    time = time[keep]
    zero = np.zeros(time.size)

    def node(name):
        if name == GROUND:
            return zero
        if name not in vectors:
            raise MeasureError(f"node {name} is not in the record")
        return vectors[name][keep]

    worst = (-1.0, None, None)
    for name, *terminals in devices:
        volts = [node(terminal) for terminal in terminals]
        for pair, first, second in PAIRS:
            across = np.abs(volts[first] - volts[second])
            if across.max() <= max(floor, worst[0]):
                continue
            value = held(time, across, window)
            if value > worst[0]:
                worst = (value, name, pair)
    return worst


def run():
    options = arguments("largest MOSFET terminal voltage of the stress bench", [("--settled", int, None)])
    try:
        with open(os.path.join(options.folder, "listing.txt")) as stream:
            devices = read_devices(stream.read())
    except OSError as error:
        raise MeasureError(f"can't read the listing: {error}") from None
    vectors = read_raw(os.path.join(options.folder, "stress.raw"))
    if "avdd" not in vectors:
        raise MeasureError("avdd is not in the record")
    supply = float(np.max(vectors["avdd"]))
    settled = options.tstart + options.settled / options.fclk
    if settled >= vectors["time"][-1]:
        raise MeasureError(f"the record ends before cycle {options.settled}")

    # in operation, from the settled cycle on, then over the whole start-up
    for label, after in (("", settled), ("startup_", 0.0)):
        value, device, pair = worst_pair(devices, vectors, after=after, floor=supply)
        # no pair peaks above AVDD, so AVDD itself bounds the held level
        if device is None:
            value, device, pair = supply, "none", "above AVDD"
        print(f"# {label or 'operation_'}worst: {pair} of {device}")
        yield figure(f"{label}held_v", round(value, 4))
        yield figure(f"{label}over_supply_mv", round((value - supply) * 1e3, 1))
    yield figure("devices", len(devices))


if __name__ == "__main__":
    main(run)
