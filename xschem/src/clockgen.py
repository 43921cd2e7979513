# ==============================================================================
# clockgen.py    two-phase non-overlapping clock generator
# ==============================================================================
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tools"))
from sch import Schematic

cell = Schematic("clockgen", "cross-coupled NAND non-overlap generator with RC delays and drivers")

for name in ["CLK", "P1", "P1B", "P1D", "P1DB", "P2", "P2B", "P2D", "P2DB", "AVDD", "AVSS"]:
    cell.port(name, "in" if name == "CLK" else "inout")


def nand(name, a, b, y, comment=""):
    cell.nmos(f"{name}na", y, a, f"{name}_mid", "AVSS", 0.84, 0.15, comment=comment)
    cell.nmos(f"{name}nb", f"{name}_mid", b, "AVSS", "AVSS", 0.84, 0.15)
    cell.pmos(f"{name}pa", y, a, "AVDD", "AVDD", 0.84, 0.15)
    cell.pmos(f"{name}pb", y, b, "AVDD", "AVDD", 0.84, 0.15)


def phase(tag, clock, other_off):
    request = f"{tag}_request"
    slow = f"{tag}_slow"
    logic = f"{tag}_logic"
    early = f"{tag}_early"
    late = f"{tag}_late"
    late_bar = f"{tag}_late_bar"
    late_logic = f"{tag}_late_logic"
    phase_name = tag.upper()

    # Request, held off until the other phase's delayed copy is low
    nand(f"{tag}_gate", clock, other_off, request, comment="feedback from the delayed copy")

    # Non-overlap delay
    cell.rhigh(f"{tag}_rgap", request, slow, "AVSS", 0.35, 54, comment="60 kOhm, gap RC")
    cell.mim(f"{tag}_cgap", slow, "AVSS", 6.9, 6.9, comment="about 100 fF, gap RC")
    cell.inverter(f"{tag}_sharp", slow, logic, "AVDD", "AVSS", 0.42, 0.84, comment="squares the RC edge")

    # Early phase drivers
    cell.inverter(f"{tag}_pre", logic, early, "AVDD", "AVSS", 0.84, 1.68, comment="predriver, fanout 3")
    cell.inverter(f"{tag}_drvb", logic, f"{phase_name}B", "AVDD", "AVSS", 2, 4, comment="0.4 pF in about 2 ns")
    cell.inverter(f"{tag}_drv", early, phase_name, "AVDD", "AVSS", 2, 4, comment="0.4 pF in about 2 ns")

    # Delayed copy for the bottom-plate switches
    cell.rhigh(f"{tag}_rlag", logic, late, "AVSS", 0.35, 52, comment="58 kOhm, lag RC")
    cell.mim(f"{tag}_clag", late, "AVSS", 7, 7, comment="about 105 fF, lag RC")
    cell.inverter(f"{tag}_sharpd", late, late_bar, "AVDD", "AVSS", 0.42, 0.84, comment="squares the RC edge")
    cell.inverter(f"{tag}_pred", late_bar, late_logic, "AVDD", "AVSS", 0.84, 1.68, comment="predriver, fanout 3")
    cell.inverter(f"{tag}_drvd", late_bar, f"{phase_name}D", "AVDD", "AVSS", 2, 4, comment="0.4 pF in about 2 ns")
    cell.inverter(f"{tag}_drvdb", late_logic, f"{phase_name}DB", "AVDD", "AVSS", 2, 4, comment="0.4 pF in about 2 ns")

    # Routing to the switch arrays
    for net in [phase_name, f"{phase_name}B", f"{phase_name}D", f"{phase_name}DB"]:
        cell.wire(f"c{tag}_wire_{net.lower()}", net, "50f", comment="phase net across the core, 50 fF")


# Clock input
cell.inverter("clock_in", "CLK", "clock_bar", "AVDD", "AVSS", 0.84, 1.68, comment="input buffer")
cell.inverter("clock_buf", "clock_bar", "clock_true", "AVDD", "AVSS", 0.84, 1.68)

phase("p1", "clock_true", "P2DB")
phase("p2", "clock_bar", "P1DB")

cell.write(sys.argv[1] if len(sys.argv) > 1 else "xschem")
