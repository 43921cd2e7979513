# ==============================================================================
# bias.py    NMOS diode on the bench bias current
# ==============================================================================
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tools"))
from sch import Schematic  # noqa: E402

sheet = Schematic("bias", "bias diode and VBN filter")
for port in ["IBIAS", "VBN", "AVDD", "AVSS"]:
    sheet.port(port)

# diode
sheet.nmos("MDIODE", "IBIAS", "IBIAS", "AVSS", "AVSS", 4, 1, 2, comment="10 uA, L 1 as every mirror")

# VBN filter
sheet.rhigh("RFILTER", "IBIAS", "VBN", "AVSS", 0.35, 20, comment="about 20 kOhm")
sheet.mim("CDECAP", "VBN", "AVSS", 31.5, 31.5, comment="2 pF against clock kick")

if __name__ == "__main__":
    sheet.write(sys.argv[1])
