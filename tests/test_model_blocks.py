# ==============================================================================
# test_model_blocks.py    tests of the model's kit figures and mismatch draws
# ==============================================================================
import os

import numpy as np
import pytest

from measure.waves import MeasureError
from model import blocks

KIT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "mim_kit", "sky130A")


def header(tmp_path, lines):
    path = tmp_path / "header.spice"
    path.write_text("\n".join(["* tt"] + lines) + "\n")
    return {"header": str(path)}


# ------------------------------------------------------------------------------
# The two MIM mismatch figures
# ------------------------------------------------------------------------------
def test_both_mismatch_figures_come_from_the_kit_files(tmp_path):
    run = header(tmp_path, [f".include {KIT}/libs.tech/combined/continuous/parameters_fet_tt.spice",
                            f".include {KIT}/libs.tech/combined/continuous/models_global.spice"])
    found = blocks.mim_mismatch(run)
    assert found["continuous"] == pytest.approx(0.47)
    assert found["classic"] == pytest.approx(2.8)


def test_a_header_without_the_kit_or_a_kit_without_the_figure_fails(tmp_path):
    with pytest.raises(MeasureError):
        blocks.mim_mismatch(header(tmp_path, [".param vdd=1.8"]))
    empty = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    empty.mkdir(parents=True)
    (empty / "models_global.spice").write_text(".param sw_other = 1\n")
    with pytest.raises(MeasureError):
        blocks.mim_mismatch(header(tmp_path, [f".include {empty}/models_global.spice"]))


# ------------------------------------------------------------------------------
# Draws
# ------------------------------------------------------------------------------
def test_a_scaled_draw_keeps_its_pattern():
    draw = [1.0003, 0.9998, 1.0001, 0.9996, 1.0004, 0.9999, 1.0002, 0.9997] * 2
    scaled = blocks.scaled_draw(draw, 2.8 / 0.47)
    assert np.asarray(scaled) - 1 == pytest.approx((np.asarray(draw) - 1) * 2.8 / 0.47, abs=1e-12)
    with pytest.raises(MeasureError):
        blocks.scaled_draw(draw[:15], 2.0)
    with pytest.raises(MeasureError):
        blocks.scaled_draw(draw, -1.0)


def test_a_draw_scales_each_side_of_the_netlist_units():
    positive = [0.5e-12 + k * 1e-16 for k in range(8)]
    negative = [0.5e-12 - k * 1e-16 for k in range(8)]
    caps = {"c1": [0.0] * 8, "c1_sides": (positive, negative), "ci1": 8e-12}
    draw = [1.01] * 8 + [0.98] * 8
    drawn = blocks.apply_draw(caps, draw)
    assert drawn["c1"] == pytest.approx([(p * 1.01 + n * 0.98) / 2 for p, n in zip(positive, negative)], rel=1e-12)
    assert drawn["ci1"] == 8e-12
    with pytest.raises(MeasureError):
        blocks.apply_draw(caps, draw[:8])


# ------------------------------------------------------------------------------
# Clock generator edges
# ------------------------------------------------------------------------------
EDGES = {"integrate": 374.4e-9, "clk_p1": 17.0e-9, "width1": 379.7e-9, "clk_p2": 17.3e-9, "gap21": 11.1e-9,
         "lag1r": 4.9e-9, "lag1f": 4.8e-9, "lag2r": 4.9e-9, "lag2f": 4.7e-9}


def test_the_clock_run_takes_a_coarser_step_and_gives_every_edge(monkeypatch):
    seen = {}

    def simulate(run, name, body, tail=()):
        seen["tran"] = [line for line in body if line.lower().startswith(".tran")]
        seen["tail"] = list(tail)
        return {name.lower(): value for name, value in EDGES.items()}

    monkeypatch.setattr(blocks, "simulate", simulate)
    assert blocks.phase_edges({}) == EDGES
    assert seen["tran"] == [".tran 20n '5 * period + 20n'"]
    assert any("trig v(p2d)" in line and "targ v(p2)" in line for line in seen["tail"])


def test_a_clock_run_without_an_edge_or_with_an_edge_outside_the_cycle_fails(monkeypatch):
    for found in ({name: value for name, value in EDGES.items() if name != "lag2f"}, dict(EDGES, integrate=500e-9)):
        monkeypatch.setattr(blocks, "simulate", lambda run, name, body, tail=(), found=found: found)
        with pytest.raises(MeasureError):
            blocks.phase_edges({})
