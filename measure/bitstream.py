# ==============================================================================
# bitstream.py    DOUT codes of a whole-modulator transient
# ==============================================================================
import argparse
import os
import re
import sys

from .waves import MeasureError, codes, cycle_times, read_table

BITS = ["v(dout0)", "v(dout1)", "v(dout2)", "v(dout3)"]

# DOUT is registered at the fall of phase 1, so it is read late in phase 2.
SAMPLE_PHASE = 0.85


def arguments(description, extra=()):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--fclk", type=float, default=1.28e6)
    parser.add_argument("--tstart", type=float, default=20e-9)
    parser.add_argument("--supply", type=float, default=float(os.environ.get("SIGNOFF_DVDD", "1.8")))
    for name, kind, default in extra:
        parser.add_argument(name, type=kind, default=default, required=default is None)
    return parser.parse_args()


def read_codes(options, first=0, name="dout.txt"):
    """DOUT in each cycle of the record from the cycle first on."""
    table = read_table(os.path.join(options.folder, name))
    period = 1 / options.fclk
    times = cycle_times(options.tstart + first * period, period, options.cycles - first, SAMPLE_PHASE)
    return codes(table, BITS, times, options.supply)


def log_number(folder, pattern):
    """The last number that pattern's group catches in the run's log, or None where there is none."""
    try:
        with open(os.path.join(folder, "run.log")) as stream:
            found = re.findall(pattern, stream.read())
    except OSError:
        return None
    return float(found[-1]) if found else None


def cpu_seconds(folder):
    """ngspice's analysis time (CPU seconds, from rusage) in the run's log, or None where it printed none."""
    return log_number(folder, r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def accepted_points(folder):
    """ngspice's accepted time points (from rusage all) in the run's log, or None where it printed none."""
    points = log_number(folder, r"Accepted timepoints = ([0-9]+)")
    return None if points is None else int(points)


def main(body):
    try:
        for line in body():
            print(line)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
