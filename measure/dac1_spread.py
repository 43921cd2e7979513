# ==============================================================================
# dac1_spread.py    spread of the extracted dac1 sampling units
# ==============================================================================
import math
import os
import re
import subprocess

import numpy as np

from .bitstream import main
from .netlist import joined_lines
from .waves import MeasureError, figure

MIM = "sky130_fd_pr__cap_mim_m3_1"
UNITS = 8
SIDES = ("p", "n")

# the kit's MIM at one frequency, its value read from the AC current
PROBE_HZ = 1e6


def parse(text, cell="int1"):
    """The MIM devices (top, bottom, w, l) and the summed wire capacitance of each net pair of one subcircuit."""
    mims, wires, inside = [], {}, False
    for line in joined_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head.startswith("*"):
            continue
        if head.startswith("x") and MIM in words:
            size = dict(re.findall(r"\b([wl])=([0-9.eE+-]+)", line))
            if len(words) < 4 or set(size) != {"w", "l"}:
                raise MeasureError(f"a MIM line has no nets or size: {line}")
            mims.append((words[1].lower(), words[2].lower(), float(size["w"]), float(size["l"])))
        elif head.startswith("c"):
            try:
                value = float(words[3])
            except (IndexError, ValueError):
                raise MeasureError(f"a capacitor line is not 'name net net value': {line}") from None
            pair = frozenset((words[1].lower(), words[2].lower()))
            wires[pair] = wires.get(pair, 0.0) + value
    if not mims:
        raise MeasureError(f"no {MIM} in subcircuit {cell}")
    return mims, wires


def sampling_units(mims, wires, device):
    """Capacitance of each sampling unit of each side: the MIM device and the wire capacitance between its plates."""
    units = {}
    for side in SIDES:
        top = f"xdac_top{side}"
        found = {}
        for plate, bottom, width, length in mims:
            match = re.fullmatch(rf"xdac_b{side}([0-9]+)", bottom)
            if plate == top and match:
                index = int(match.group(1))
                if index in found:
                    raise MeasureError(f"two MIMs on {bottom}")
                found[index] = device(width, length) + wires.get(frozenset((top, bottom)), 0.0)
        if sorted(found) != list(range(UNITS)):
            raise MeasureError(f"side {side} has sampling units {sorted(found)}, not 0 to {UNITS - 1}")
        units[side] = np.array([found[index] for index in range(UNITS)])
    return units


def spread(units):
    """Worst side's largest deviation from its mean and its sigma over mean, in %, and the mean unit in fF."""
    deviation = max(100 * np.max(np.abs(values / values.mean() - 1)) for values in units.values())
    sigma = max(100 * np.std(values, ddof=1) / values.mean() for values in units.values())
    mean = np.mean([values.mean() for values in units.values()])
    return deviation, sigma, 1e15 * mean


def kit_mim(header, folder, sizes):
    """The kit's MIM capacitance for each (w, l) at the run's corner, from an AC run of ngspice."""
    lines = ["dac1_spread    kit MIM values", f".include {header}"]
    for index, (width, length) in enumerate(sizes):
        lines += [f"v{index} a{index} 0 dc 0 ac 1", f"x{index} a{index} 0 {MIM} w={width} l={length}"]
    lines += [".control", "set num_threads=1", f"ac lin 1 {PROBE_HZ} {PROBE_HZ}"]
    lines += [f"print abs(i(v{index}))" for index in range(len(sizes))]
    lines += [".endc", ".end"]
    deck = os.path.join(folder, "mim.sp")
    with open(deck, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder)
    values = [float(found) for found in re.findall(r"abs\(i\(v[0-9]+\)\)\s*=\s*([0-9.eE+-]+)", run.stdout)]
    if run.returncode != 0 or len(values) != len(sizes):
        raise MeasureError(f"the MIM run failed: {run.stderr.strip()[-300:]}")
    return {size: current / (2 * math.pi * PROBE_HZ) for size, current in zip(sizes, values)}


def run():
    try:
        netlist, header, folder = (os.environ[name] for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set") from None
    try:
        with open(netlist) as stream:
            mims, wires = parse(stream.read())
    except OSError as error:
        raise MeasureError(f"can't read {netlist}: {error}") from None
    sizes = sorted({(width, length) for _, _, width, length in mims})
    values = kit_mim(header, folder, sizes)
    deviation, sigma, mean = spread(sampling_units(mims, wires, lambda width, length: values[(width, length)]))
    yield figure("unit_ff", round(mean, 3))
    yield figure("max_deviation_pct", round(deviation, 4))
    yield figure("sigma_pct", round(sigma, 4))


if __name__ == "__main__":
    main(run)
