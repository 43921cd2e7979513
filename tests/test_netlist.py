# ==============================================================================
# test_netlist.py    tests of the kit device count
# ==============================================================================
import pytest

from measure.netlist import device_count
from measure.waves import MeasureError

LEAF = """
.subckt inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nrd='0.29 / W' nrs = '0.29 / W'
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
c1 y vss 1f
.ends
.subckt buffer a y vdd vss
xi1 a m vdd vss inv
xi2 m y vdd vss inv
xc m vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
.ends
"""
TOP = """
.subckt top a y vdd vss
xb1 a b vdd vss buffer
xb2 b c vdd vss buffer
xb3 c y
+ vdd vss buffer
xr y vss vss sky130_fd_pr__res_high_po W=0.35 L=10
.ends
"""


def test_devices_are_counted_through_the_hierarchy():
    # three buffers of two inverters (two devices) and a capacitor, and a resistor
    assert device_count(LEAF + TOP, "top") == 3 * (2 * 2 + 1) + 1
    assert device_count(LEAF + TOP, "buffer") == 5
    assert device_count(LEAF + TOP, "inv") == 2


def test_an_undefined_cell_fails():
    with pytest.raises(MeasureError):
        device_count(TOP, "top")
    with pytest.raises(MeasureError):
        device_count(LEAF, "top")


def test_an_unclosed_or_nested_subcircuit_fails():
    with pytest.raises(MeasureError):
        device_count(LEAF + ".subckt open a\nxi a a a a inv\n", "open")
    with pytest.raises(MeasureError):
        device_count(".subckt outer a\n.subckt inner a\n.ends\n.ends\n", "outer")
