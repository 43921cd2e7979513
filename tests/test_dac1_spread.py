# ==============================================================================
# test_dac1_spread.py    tests of the extracted dac1 unit spread
# ==============================================================================
import numpy as np
import pytest

from measure.dac1_spread import parse, run, sampling_units, spread
from measure.waves import MeasureError


def netlist(extra_p=None, extra_n=None, drop=None):
    """Eight units a side of 500 fF with wire capacitance between the plates of some."""
    lines = [".subckt int1 INP INN", "X1 AVSS AVSS sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66"]
    for side, extra in (("p", extra_p or {}), ("n", extra_n or {})):
        for index in range(8):
            if (side, index) == drop:
                continue
            lines.append(f"Xu{side}{index} xdac_top{side} xdac_b{side}{index} sky130_fd_pr__cap_mim_m3_1 l=15.66\n+ w=15.66")
            if index in extra:
                lines.append(f"Cw{side}{index} xdac_b{side}{index} xdac_top{side} {extra[index]}")
    lines += ["Cw99 AVDD xdac_bp0 1e-12", ".ends"]
    return "\n".join(lines)


def device(width, length):
    return 500e-15


def test_a_unit_with_more_plate_wiring_sets_the_deviation():
    mims, wires = parse(netlist(extra_p={3: 4e-15}))
    units = sampling_units(mims, wires, device)
    assert units["p"][3] == pytest.approx(504e-15)
    assert units["n"][3] == pytest.approx(500e-15)
    deviation, sigma, mean = spread(units)
    # mean of side p is 500.5 fF, so unit 3 lies 3.5 / 500.5 above it
    assert deviation == pytest.approx(100 * 3.5 / 500.5, rel=1e-6)
    assert sigma == pytest.approx(100 * np.std([500] * 7 + [504], ddof=1) / 500.5, rel=1e-6)
    assert mean == pytest.approx(500.25, rel=1e-9)


def test_wiring_to_other_nets_does_not_count():
    units = sampling_units(*parse(netlist()), device)
    assert np.all(units["p"] == 500e-15)


def test_the_worse_side_is_taken_in_either_order():
    first = spread(sampling_units(*parse(netlist(extra_p={0: 2e-15}, extra_n={5: 6e-15})), device))
    second = spread(sampling_units(*parse(netlist(extra_p={5: 6e-15}, extra_n={0: 2e-15})), device))
    assert first[0] == pytest.approx(second[0]) == pytest.approx(100 * 5.25 / 500.75, rel=1e-6)
    assert first[1] == pytest.approx(second[1])


def test_a_missing_unit_fails():
    with pytest.raises(MeasureError):
        sampling_units(*parse(netlist(drop=("n", 6))), device)


def test_a_garbled_capacitor_or_an_empty_netlist_fails():
    with pytest.raises(MeasureError):
        parse(netlist().replace("Cw99 AVDD xdac_bp0 1e-12", "Cw99 AVDD xdac_bp0 lots"))
    with pytest.raises(MeasureError):
        parse(".subckt int1 A B\n.ends\n")


def test_a_run_without_its_netlist_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasureError):
        list(run())
