# ==============================================================================
# dwaio.py    buffers between the analog core and the DWA logic
# ==============================================================================
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tools"))
from sch import Schematic

cell = Schematic("dwaio", "non-inverting buffers on DVDD around the DWA bridges")

thermometer = [f"TH{k}" for k in range(8)]
inputs = ["P1", "RST_N", "DWA_EN"] + thermometer + [f"DQ{k}" for k in range(4)]
outputs = ["DCLK", "DRST_N", "DEN"] + [f"D{name}" for name in thermometer] + [f"DOUT{k}" for k in range(4)]

for name in inputs:
    cell.port(name, "in")
for name in outputs:
    cell.port(name, "out")
cell.port("DVDD")
cell.port("DVSS")

# Toward the logic
for source, target in zip(inputs[:11], outputs[:11]):
    middle = f"{source.lower()}_bar"
    cell.inverter(f"in_{source.lower()}", source, middle, "DVDD", "DVSS", comment="minimum load on the phase net")
    cell.inverter(f"out_{source.lower()}", middle, target, "DVDD", "DVSS", comment="drives one bridge input")

# Toward the output pins
for source, target in zip(inputs[11:], outputs[11:]):
    middle = f"{source.lower()}_bar"
    cell.inverter(f"in_{source.lower()}", source, middle, "DVDD", "DVSS", 0.84, 1.68, comment="fanout 5 into the pad driver")
    cell.inverter(f"out_{source.lower()}", middle, target, "DVDD", "DVSS", 4, 8, comment="1 pF pad in about 2 ns")
    cell.wire(f"c{target.lower()}", target, "20f", comment="route to the pin, 20 fF", ground="DVSS")

cell.write(sys.argv[1] if len(sys.argv) > 1 else "xschem")
