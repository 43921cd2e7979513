# ==============================================================================
# comparator.py    StrongARM comparator with reference pair and SR latch
# ==============================================================================
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
from sch import Schematic

sch = Schematic("comparator", "StrongARM latch, reference pair, NAND SR latch, drivers")

for name in ["INP", "INN", "REFP", "REFN", "CLK"]:
    sch.port(name, "in")
for name in ["OUT", "OUTB"]:
    sch.port(name, "out")
for name in ["AVDD", "AVSS"]:
    sch.port(name)

# ------------------------------------------------------------------------------
# Input and reference pairs
# ------------------------------------------------------------------------------
# Each pair crosses into the other's drain so that X - Y follows
# (INP - INN) - (REFP - REFN); the pairs match, so a threshold has no gain error.
sch.nmos("MTAIL", "TAIL", "CLK", "AVSS", "AVSS", 4, 0.15, nf=2, comment="tail switch, fast evaluation")
sch.nmos("MINP", "X", "INP", "TAIL", "AVSS", 8, 0.5, nf=4, comment="4 um2 per device for offset")
sch.nmos("MINN", "Y", "INN", "TAIL", "AVSS", 8, 0.5, nf=4, comment="matches MINP")
sch.nmos("MREFN", "X", "REFN", "TAIL", "AVSS", 8, 0.5, nf=4, comment="matches MINP")
sch.nmos("MREFP", "Y", "REFP", "TAIL", "AVSS", 8, 0.5, nf=4, comment="matches MINP")

# ------------------------------------------------------------------------------
# Regenerative latch
# ------------------------------------------------------------------------------
sch.nmos("MLATP", "LP", "LN", "X", "AVSS", 2, 0.15, comment="cross-coupled, fast regeneration")
sch.nmos("MLATN", "LN", "LP", "Y", "AVSS", 2, 0.15)
sch.pmos("MLOADP", "LP", "LN", "AVDD", "AVDD", 2, 0.15, comment="cross-coupled load")
sch.pmos("MLOADN", "LN", "LP", "AVDD", "AVDD", 2, 0.15)

# ------------------------------------------------------------------------------
# Reset while CLK is low
# ------------------------------------------------------------------------------
# X and Y are reset too, so no charge from the previous decision is left
# on the integrating nodes, which would show as hysteresis.
sch.pmos("MRSTP", "LP", "CLK", "AVDD", "AVDD", 1, 0.15, comment="reset switch")
sch.pmos("MRSTN", "LN", "CLK", "AVDD", "AVDD", 1, 0.15)
sch.pmos("MRSTX", "X", "CLK", "AVDD", "AVDD", 1, 0.15, comment="reset switch")
sch.pmos("MRSTY", "Y", "CLK", "AVDD", "AVDD", 1, 0.15)

# ------------------------------------------------------------------------------
# NAND SR latch
# ------------------------------------------------------------------------------
# LP falls when the input is above the threshold and sets Q.
sch.pmos("MSETPA", "Q", "LP", "AVDD", "AVDD", 1, 0.15, comment="NAND, same load on LP and LN")
sch.pmos("MSETPB", "Q", "QB", "AVDD", "AVDD", 1, 0.15)
sch.nmos("MSETNA", "Q", "LP", "SETMID", "AVSS", 1, 0.15)
sch.nmos("MSETNB", "SETMID", "QB", "AVSS", "AVSS", 1, 0.15)
sch.pmos("MRESPA", "QB", "LN", "AVDD", "AVDD", 1, 0.15, comment="NAND, same load on LP and LN")
sch.pmos("MRESPB", "QB", "Q", "AVDD", "AVDD", 1, 0.15)
sch.nmos("MRESNA", "QB", "LN", "RESMID", "AVSS", 1, 0.15)
sch.nmos("MRESNB", "RESMID", "Q", "AVSS", "AVSS", 1, 0.15)

# ------------------------------------------------------------------------------
# Output drivers
# ------------------------------------------------------------------------------
sch.inverter("XDRVP", "QB", "OUT", "AVDD", "AVSS", wn=1, wp=2, comment="drives 20 fF in under 1 ns")
sch.inverter("XDRVN", "Q", "OUTB", "AVDD", "AVSS", wn=1, wp=2, comment="drives 20 fF in under 1 ns")

sch.write(sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(__file__), ".."))
