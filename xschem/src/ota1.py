# ==============================================================================
# ota1.py    two-stage Miller OTA of the first integrator
# ==============================================================================
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tools"))
from sch import Schematic  # noqa: E402

PORTS = ["INP", "INN", "OUTP", "OUTN", "VCM", "VBN", "P1", "P1B", "P2", "P2B", "AVDD", "AVSS"]

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
# Mirror ratios are against the 10 uA bias diode, W 4 at L 1.
OTA1 = {
    "tail_w":       20,     # 50 uA
    "tail_nf":      4,
    "pair_w":       40,     # 25 uA a side, L 1 for offset
    "pair_l":       1,
    "pair_nf":      4,
    "load_w":       60,     # L 0.5 for headroom at ss_cold
    "load_nf":      4,
    "second_w":     150,    # 2.5 x load, 62.5 uA
    "second_nf":    10,
    "sink_w":       25,     # 62.5 uA at VBN
    "sink_nf":      5,
    "common_l":     200,    # res_high_po W 0.35, about 200 kOhm
    "miller_units": 4,      # 1 pF each
    "miller_side":  22.21,
    "null_l":       6,      # res_high_po W 1.41, about 1.6 kOhm
    "sense_side":   15.66,  # 0.5 pF
    "refresh_side": 11.0,   # 0.25 pF
}


def draw(name, note, size):
    sheet = Schematic(name, note)
    for port in PORTS:
        sheet.port(port)

    # bias and tail
    sheet.nmos("MTAIL", "TAIL", "VBN", "AVSS", "AVSS", size["tail_w"], 1, size["tail_nf"], comment="mirror of VBN, L as the diode")
    sheet.wire("CVBN", "VBN", "20f", comment="VBN route from the bias cell")

    # input pair
    sheet.nlvt("MINP", "X1P", "INP", "TAIL", "AVSS", size["pair_w"], size["pair_l"], size["pair_nf"], comment="lvt for headroom at ss_cold")
    sheet.nlvt("MINN", "X1N", "INN", "TAIL", "AVSS", size["pair_w"], size["pair_l"], size["pair_nf"])

    # first-stage loads with resistive common-mode sense
    sheet.pmos("MLOADP", "X1P", "XCM", "AVDD", "AVDD", size["load_w"], 0.5, size["load_nf"], comment="gate on the stage-one common mode")
    sheet.pmos("MLOADN", "X1N", "XCM", "AVDD", "AVDD", size["load_w"], 0.5, size["load_nf"])
    sheet.rhigh("RCMP", "X1P", "XCM", "AVSS", 0.35, size["common_l"], comment="well above the stage-one output resistance")
    sheet.rhigh("RCMN", "X1N", "XCM", "AVSS", 0.35, size["common_l"])

    # second stage
    sheet.pmos("MOUTP", "OUTP", "X1P", "AVDD", "AVDD", size["second_w"], 0.5, size["second_nf"], comment="mirror of the loads by gate")
    sheet.pmos("MOUTN", "OUTN", "X1N", "AVDD", "AVDD", size["second_w"], 0.5, size["second_nf"])
    sheet.nmos("MSINKP", "OUTP", "CMC", "AVSS", "AVSS", size["sink_w"], 1, size["sink_nf"], comment="CMFB gate, near VBN")
    sheet.nmos("MSINKN", "OUTN", "CMC", "AVSS", "AVSS", size["sink_w"], 1, size["sink_nf"])

    # Miller compensation
    sheet.rhigh("RZP", "X1P", "ZP", "AVSS", 1.41, size["null_l"], comment="zero near the output pole")
    sheet.rhigh("RZN", "X1N", "ZN", "AVSS", 1.41, size["null_l"])
    for unit in range(size["miller_units"]):
        side = size["miller_side"]
        sheet.mim(f"CCP{unit}", "ZP", "OUTP", side, side, comment="Miller unit" if unit == 0 else "")
        sheet.mim(f"CCN{unit}", "ZN", "OUTN", side, side)

    # switched-capacitor common-mode feedback
    sheet.mim("CSENSEP", "CMC", "OUTP", size["sense_side"], size["sense_side"], comment="CM sense")
    sheet.mim("CSENSEN", "CMC", "OUTN", size["sense_side"], size["sense_side"])
    for side, out in (("P", "OUTP"), ("N", "OUTN")):
        top, bottom = f"RT{side}", f"RB{side}"
        sheet.mim(f"CREF{side}", bottom, top, size["refresh_side"], size["refresh_side"], comment="CM refresh")
        sheet.tgate(f"S1T{side}", top, "VCM", "P1", "P1B", "AVDD", "AVSS", 0.42, 0.84, comment="refresh in P1")
        sheet.tgate(f"S1B{side}", bottom, "VBN", "P1", "P1B", "AVDD", "AVSS", 0.42, 0.84)
        sheet.tgate(f"S2T{side}", top, out, "P2", "P2B", "AVDD", "AVSS", 0.42, 0.84, comment="share in P2")
        sheet.tgate(f"S2B{side}", bottom, "CMC", "P2", "P2B", "AVDD", "AVSS", 0.42, 0.84)
    return sheet


if __name__ == "__main__":
    draw("ota1", "first-integrator OTA", OTA1).write(sys.argv[1])
