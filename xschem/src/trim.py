# ==============================================================================
# trim.py    signed capacitor offset injector on the first integrator
# ==============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from scdac import PHASES, Schematic, mim_side  # noqa: E402

sheet = Schematic("trim", "signed 5-bit offset injector, 0.6 mV per step at the input")
for pin in ["SUMP", "SUMN", "VCM", "T14", "T16", "T18"]:
    sheet.port(pin, "inout")
for bit in range(5):
    sheet.port(f"TRIM{bit}", "in")
for pin in PHASES:
    sheet.port(pin, "in")
sheet.port("AVDD")
sheet.port("AVSS")

# One step moves 24 fF by 50 mV per side, which is 0.6 mV at the input
# against Cs1 = 4 pF. A set bit holds its unit's bottom plate at the outer
# tap in phase 1 and returns it to T16 in phase 2, so a positive code raises
# the output. Bit 4 is the sign: its unit uses the opposite outer tap.
WEIGHTS = [24e-15, 48e-15, 96e-15, 192e-15, 384e-15]
OUTER = {"P": ["T18"] * 4 + ["T14"], "N": ["T14"] * 4 + ["T18"]}

# top plates
for polarity in "PN":
    top = f"TOP{polarity}"
    sheet.tgate(f"MT1{polarity}", top, "VCM", "P1", "P1B", "AVDD", "AVSS", 0.84, 1.68, comment="top plate to VCM, opens first")
    sheet.tgate(f"MT2{polarity}", top, f"SUM{polarity}", "P2", "P2B", "AVDD", "AVSS", 0.84, 1.68, comment="top plate to summing node")

# code drivers
for bit in range(5):
    sheet.inverter(f"MI{bit}", f"TRIM{bit}", f"BB{bit}", "AVDD", "AVSS", comment="static pin driver")
    sheet.inverter(f"MJ{bit}", f"BB{bit}", f"B{bit}", "AVDD", "AVSS")

# units
for bit, farads in enumerate(WEIGHTS):
    side = mim_side(farads)
    for polarity in "PN":
        bottom, middle = f"U{polarity}{bit}", f"R{polarity}{bit}"
        sheet.mim(f"XC{polarity}{bit}", f"TOP{polarity}", bottom, side, side, comment=f"{farads * 1e15:.0f} fF")
        sheet.tgate(f"MS{polarity}{bit}", bottom, middle, "P1D", "P1DB", "AVDD", "AVSS", 0.42, 0.84, comment="phase 1 level")
        sheet.tgate(f"MR{polarity}{bit}", bottom, "T16", "P2D", "P2DB", "AVDD", "AVSS", 0.42, 0.84, comment="phase 2 to centre tap")
        sheet.tgate(f"MH{polarity}{bit}", middle, OUTER[polarity][bit], f"B{bit}", f"BB{bit}", "AVDD", "AVSS", 0.42, 0.84,
                    comment="bit set, outer tap")
        sheet.tgate(f"ML{polarity}{bit}", middle, "T16", f"BB{bit}", f"B{bit}", "AVDD", "AVSS", 0.42, 0.84,
                    comment="bit clear, centre tap")

sheet.write(sys.argv[1] if len(sys.argv) > 1 else ".")
