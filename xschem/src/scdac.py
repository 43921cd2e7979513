# ==============================================================================
# scdac.py    switched-capacitor sampling DAC shared by dac1 and dac2
# ==============================================================================
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
from sch import Schematic  # noqa: E402

PHASES = ["P1", "P1B", "P1D", "P1DB", "P2", "P2B", "P2D", "P2DB"]


def mim_side(farads):
    """Square cap_mim_m3_1 side for a value, from 2 fF/um2 and 0.15 fF/um of edge."""
    area, edge = 2e-15, 0.15e-15
    return round((-4 * edge + ((4 * edge) ** 2 + 8 * area * farads) ** 0.5) / (4 * area), 2)


def build(name, note, units, c_unit, integrating, switch, select_pin):
    """Per side: the sampling/DAC units with shared top-plate switches, and the integrating units.

    switch is (nlvt W, pfet W) of the bottom-plate gates, top plates get twice that.
    """
    sheet = Schematic(name, note, columns=10)
    for pin in ["INP", "INN", "SUMP", "SUMN", "OUTP", "OUTN", "VCM", "VREFP", "VREFN"]:
        sheet.port(pin, "inout")
    for index in range(units):
        sheet.port(f"{select_pin}{index}", "in")
    for pin in PHASES:
        sheet.port(pin, "in")
    sheet.port("AVDD")
    sheet.port("AVSS")

    side = mim_side(c_unit)
    wn, wp = switch

    # top plates
    for polarity in "PN":
        top = f"TOP{polarity}"
        sheet.tgate(f"MT1{polarity}", top, "VCM", "P1", "P1B", "AVDD", "AVSS", 2 * wn, 2 * wp,
                    comment="top plate to VCM, opens first")
        sheet.tgate(f"MT2{polarity}", top, f"SUM{polarity}", "P2", "P2B", "AVDD", "AVSS", 2 * wn, 2 * wp,
                    comment="top plate to summing node")
        sheet.wire(f"CW{polarity}", top, "20f", comment="top-plate bus estimate")

    # code drivers
    for index in range(units):
        bit = f"{select_pin}{index}"
        sheet.inverter(f"MI{index}", bit, f"SB{index}", "AVDD", "AVSS", comment="input driver")
        sheet.inverter(f"MJ{index}", f"SB{index}", f"S{index}", "AVDD", "AVSS")

    # sampling and DAC units
    for index in range(units):
        for polarity, source, high, low in (("P", "INP", "VREFP", "VREFN"), ("N", "INN", "VREFN", "VREFP")):
            bottom, middle = f"B{polarity}{index}", f"R{polarity}{index}"
            sheet.mim(f"XC{polarity}{index}", f"TOP{polarity}", bottom, side, side,
                      comment=f"{c_unit * 1e15:.0f} fF unit, top plate on the summing side")
            sheet.tgate(f"MS{polarity}{index}", bottom, source, "P1D", "P1DB", "AVDD", "AVSS", wn, wp,
                        comment="input sampling")
            sheet.tgate(f"MD{polarity}{index}", bottom, middle, "P2D", "P2DB", "AVDD", "AVSS", wn, wp,
                        comment="DAC phase gate")
            sheet.tgate(f"MH{polarity}{index}", middle, high, f"S{index}", f"SB{index}", "AVDD", "AVSS", wn, wp,
                        comment="code 1 reference")
            sheet.tgate(f"ML{polarity}{index}", middle, low, f"SB{index}", f"S{index}", "AVDD", "AVSS", wn, wp,
                        comment="code 0 reference")

    # integrating units
    for index in range(integrating):
        for polarity in "PN":
            sheet.mim(f"XI{polarity}{index}", f"SUM{polarity}", f"OUT{polarity}", side, side,
                      comment="integrating unit, top plate on the summing node")
    for polarity in "PN":
        sheet.wire(f"CS{polarity}", f"SUM{polarity}", "30f", comment="summing-node route estimate")
        sheet.wire(f"CO{polarity}", f"OUT{polarity}", "30f", comment="output route estimate")

    sheet.write(sys.argv[1] if len(sys.argv) > 1 else ".")
