# ==============================================================================
# test_stress.py    terminal voltages from listing and raw file
# ==============================================================================
import numpy as np
import pytest

from measure.stress import held, read_devices, read_raw, worst_pair
from measure.waves import MeasureError

LISTING = """\
  10 : m.xdut.xa.msky130_fd_pr__nfet_01v8 xdut.d1 xdut.g1 0 0 xdut.xa:sky130_fd_pr__nfet_01v8__model l= 1.5e-01
  11 : m.xdut.xb.msky130_fd_pr__pfet_01v8 xdut.d2 xdut.g2 avdd avdd xdut.xb:sky130_fd_pr__pfet_01v8__model l= 1.5e-01
  12 : vavdd avdd 0 1.8
"""


def write_raw(path, names, table):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    with open(path, "wb") as stream:
        stream.write(("\n".join(header) + "\nBinary:\n").encode("ascii"))
        stream.write(table.astype("<f8").tobytes())


def vectors(d1, g1, d2, g2):
    """Five points a second apart; a value given for the middle three is held for two seconds."""
    time = np.arange(5.0)

    def shape(value):
        value = np.asarray(value, dtype=float)
        return value if value.size == 5 else np.concatenate([[value[0]], value, [value[-1]]])
    return {"time": time, "avdd": np.full(5, 1.8), "xdut.d1": shape(d1), "xdut.g1": shape(g1),
            "xdut.d2": shape(d2), "xdut.g2": shape(g2)}


def test_devices_come_from_the_listing():
    devices = read_devices(LISTING)
    assert devices == [("m.xdut.xa.msky130_fd_pr__nfet_01v8", "xdut.d1", "xdut.g1", "0"),
                       ("m.xdut.xb.msky130_fd_pr__pfet_01v8", "xdut.d2", "xdut.g2", "avdd")]
    with pytest.raises(MeasureError):
        read_devices("  12 : vavdd avdd 0 1.8\n")


def test_raw_file_round_trip_and_garbled_input(tmp_path):
    table = np.array([[0.0, 1.8, 0.25], [1e-9, 1.8, -0.5]])
    path = tmp_path / "good.raw"
    write_raw(path, ["time", "v(avdd)", "v(xdut.d1)"], table)
    read = read_raw(path)
    assert read["xdut.d1"] == pytest.approx([0.25, -0.5])
    assert read["avdd"] == pytest.approx([1.8, 1.8])

    truncated = tmp_path / "short.raw"
    truncated.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(MeasureError):
        read_raw(truncated)
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "missing.raw")
    text = tmp_path / "text.raw"
    text.write_text("Title: test\nValues:\n 0 0.0\n")
    with pytest.raises(MeasureError):
        read_raw(text)


def test_held_level_leaves_out_short_edges():
    time = np.arange(5.0)
    # a 1.9 V plateau of two seconds is held, a 2.1 V spike at one point is not
    assert held(time, np.array([0.0, 1.9, 1.9, 1.9, 0.0]), 1.0) == pytest.approx(1.9)
    assert held(time, np.array([0.0, 0.0, 2.1, 0.0, 0.0]), 1.0) == pytest.approx(1.05, abs=0.06)
    with pytest.raises(MeasureError):
        held(time, np.zeros(5), 10.0)


def test_worst_pair_reads_each_pair_with_ground_and_supply():
    devices = read_devices(LISTING)
    # nfet: gate 2.1 V above its grounded source for two seconds
    value, device, pair = worst_pair(devices, vectors([0.1, 0.2, 0.1], [2.1, 2.1, 2.1], [1.8] * 3, [1.8] * 3), window=1.0)
    assert value == pytest.approx(2.1)
    assert (device, pair) == ("m.xdut.xa.msky130_fd_pr__nfet_01v8", "gate-source")
    # pfet: drain 2.4 V below its source at AVDD, with its gate 1.0 V below it
    value, device, pair = worst_pair(devices, vectors([0.0] * 3, [0.0] * 3, [-0.6] * 3, [0.8] * 3), window=1.0)
    assert value == pytest.approx(2.4)
    assert (device, pair) == ("m.xdut.xb.msky130_fd_pr__pfet_01v8", "drain-source")
    # the same pfet stress before the time after is left out
    value, device, _ = worst_pair(devices, vectors([0.0] * 3, [0.0] * 3, [-0.6, -0.6, 1.8], [0.8] * 3), window=1.0, after=2.0)
    assert value < 2.4


@pytest.mark.parametrize("first, second, expected", [(1.2, 1.7, "m.xdut.xb.msky130_fd_pr__pfet_01v8"),
                                                     (1.7, 1.2, "m.xdut.xa.msky130_fd_pr__nfet_01v8")])
def test_worst_pair_takes_the_larger_device_in_either_order(first, second, expected):
    # nfet gate-source and pfet gate-drain, unequal in both orders
    record = vectors([0.0] * 3, [first] * 3, [1.8 - second] * 3, [1.8] * 3)
    value, device, _ = worst_pair(read_devices(LISTING), record, window=1.0)
    assert value == pytest.approx(max(first, second))
    assert device == expected


def test_worst_pair_fails_on_a_missing_node():
    record = vectors([0.0] * 3, [0.0] * 3, [0.0] * 3, [0.0] * 3)
    del record["xdut.g2"]
    with pytest.raises(MeasureError):
        worst_pair(read_devices(LISTING), record, window=1.0)
