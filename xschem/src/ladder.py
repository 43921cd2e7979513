# ==============================================================================
# ladder.py    32-unit res_high_po reference ladder with tap capacitors
# ==============================================================================
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
from sch import Schematic

UNITS = 32
USED = [9, 11, 13, 14, 15, 16, 17, 18, 19, 21, 23]

sch = Schematic("ladder", "32 res_high_po units from VREFN to VREFP, decoupled taps")

for name in ["VREFP", "VREFN"]:
    sch.port(name, "in")
for tap in USED:
    sch.port(f"T{tap}", "out")
sch.port("AVSS")


def tap_net(tap):
    return {0: "VREFN", UNITS: "VREFP"}.get(tap, f"T{tap}")


# ------------------------------------------------------------------------------
# Resistor string
# ------------------------------------------------------------------------------
for unit in range(UNITS):
    sch.rhigh(f"R{unit + 1}", tap_net(unit + 1), tap_net(unit), "AVSS", 1.41, 5.5,
              comment="1.5 kOhm, 16.5 uA through the string" if unit == 0 else "")

# ------------------------------------------------------------------------------
# Tap decoupling
# ------------------------------------------------------------------------------
# Each comparator's reference pair kicks its taps at the strobe. 1 pF holds the
# kick to a few mV and still settles in the reset phase.
for tap in USED:
    sch.mim(f"C{tap}", tap_net(tap), "AVSS", 24, 24,
            comment="1.0 pF at the low cap corner" if tap == USED[0] else "")

sch.write(sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(__file__), ".."))
