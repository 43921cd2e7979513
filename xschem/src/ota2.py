# ==============================================================================
# ota2.py    second-integrator OTA, ota1 at a third of the current
# ==============================================================================
import sys

sys.dont_write_bytecode = True
from ota1 import draw  # noqa: E402

OTA2 = {
    "tail_w":       8,      # 20 uA
    "tail_nf":      2,
    "pair_w":       16,
    "pair_l":       1,
    "pair_nf":      2,
    "load_w":       24,
    "load_nf":      4,
    "second_w":     40,     # 1.67 x load, about 20 uA
    "second_nf":    8,
    "sink_w":       8,
    "sink_nf":      2,
    "common_l":     400,    # about 400 kOhm
    "miller_units": 2,      # 2 pF
    "miller_side":  22.21,
    "null_l":       20,     # about 5 kOhm
    "sense_side":   11.0,   # 0.25 pF
    "refresh_side": 7.75,   # 0.125 pF
}

if __name__ == "__main__":
    draw("ota2", "second-integrator OTA", OTA2).write(sys.argv[1])
