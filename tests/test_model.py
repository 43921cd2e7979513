# ==============================================================================
# test_model.py    tests of the model parameters and the trim search
# ==============================================================================
import math
import os

import numpy as np
import pytest

from measure.waves import MeasureError
from model import params
from model.trim import search


# ------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------
def linear(offset, step=0.6e-3):
    return lambda code: offset + step * code


def brute_force(mean_of):
    return min(range(-16, 16), key=lambda code: abs(mean_of(code)))


@pytest.mark.parametrize("offset", [-9.0e-3, -4.1e-3, -0.29e-3, 0.0, 0.31e-3, 2.5e-3, 5.05e-3, 9.3e-3])
def test_search_finds_the_code_nearest_zero(offset):
    mean_of = linear(offset)
    code, seen = search(mean_of)
    assert code == brute_force(mean_of)
    assert abs(mean_of(code)) <= 0.3e-3 + 1e-12
    # five trials of the search and at most one neighbour
    assert len(seen) <= 7


def test_search_keeps_the_neighbour_when_it_is_closer():
    # code 3 gives -0.5 mV and code 4 gives +0.1 mV
    mean_of = linear(-2.3e-3)
    code, _ = search(mean_of)
    assert code == 4


def test_search_stops_at_the_ends():
    assert search(linear(20e-3))[0] == -16
    assert search(linear(-20e-3))[0] == 15


def test_a_sign_bit_of_the_wrong_sign_leaves_a_large_residual():
    # The sign unit adds +9.6 mV where it should subtract it, so negative
    # codes read high and the search can't reach a positive offset's code.
    def faulty(code):
        bits = code & 0x1F
        return 4.0e-3 + 0.6e-3 * (bits & 0xF) + (9.6e-3 if bits & 0x10 else 0.0)

    code, _ = search(faulty)
    assert abs(faulty(code)) > 1e-3


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def test_charge_table_refers_the_excess_step_to_the_input():
    levels = [-0.8, -0.4, 0.0, 0.4, 0.8]
    # the offset steps the output by 0.1 mV, and the sampling adds 2e-5 v^3 at the output
    steps = [1e-4 + 2e-5 * v ** 3 for v in levels]
    inputs, table, offset = params.charge_table(levels, steps, 0.5)
    assert inputs == levels
    assert table == pytest.approx([v + 4e-5 * v ** 3 for v in levels], abs=1e-12)
    assert offset == pytest.approx(2e-4)
    # a wrong a1 by a factor of two halves the excess
    _, halved, _ = params.charge_table(levels, steps, 1.0)
    assert halved[-1] - 0.8 == pytest.approx((table[-1] - 0.8) / 2)


def test_charge_table_fails_on_bad_tables():
    with pytest.raises(MeasureError):
        params.charge_table([0.0, 0.4], [0.0, 0.2], 0.5)
    with pytest.raises(MeasureError):
        params.charge_table([0.4, 0.0, -0.4], [0.0, 0.0, 0.0], 0.5)
    with pytest.raises(MeasureError):
        params.charge_table([-0.4, 0.1, 0.4], [0.0, 0.0, 0.0], 0.5)
    with pytest.raises(MeasureError):
        params.charge_table([-0.4, 0.0, 0.4], [0.0, float("nan"), 0.0], 0.5)
    with pytest.raises(MeasureError):
        params.charge_table([-0.4, 0.0, 0.4], [0.0, 0.0, 0.0], -0.5)


def test_ground_error_sorts_and_checks_its_sign():
    outputs, errors = params.ground_error([0.6, -0.6, 0.0], [-2e-4, 2e-4, 1e-5])
    assert outputs == [-0.6, 0.0, 0.6]
    assert errors == [2e-4, 1e-5, -2e-4]
    with pytest.raises(MeasureError):
        params.ground_error([-0.6, 0.0, 0.6], [-2e-4, 0.0, 2e-4])
    with pytest.raises(MeasureError):
        params.ground_error([-0.6, 0.6], [2e-4, -2e-4])


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------
def parameters(**change):
    caps = {"c1": [0.5e-12] * 8, "ci1": 8e-12, "cp1": 0.5e-12, "ctrim": 0.75e-12, "c2": [0.1e-12] * 8, "ci2": 0.8e-12}
    ota = {"crossover_hz": 10e6, "density_v": 12e-9, "flicker_v": 7e-6}
    values = params.assemble(caps, ota, 3000.0, [-0.35 + 0.1 * k for k in range(8)], ([-0.6, 0.0, 0.6], [2e-4, 0.0, -2e-4]),
                             ([-0.8, 0.0, 0.8], [-0.8, 0.0, 0.8]), 30e6, 27.0)
    values.update(change)
    return values


def test_parameter_file_holds_every_value(tmp_path):
    path = tmp_path / "params.svh"
    params.write_svh(parameters(), path)
    text = path.read_text()
    assert "c1[7] = 5e-13;" in text
    assert "error_points = 3;" in text and "charge_points = 3;" in text
    assert "kelvin = 300.15;" in text
    assert "noise_on = 1;" in text
    assert f"t_integrate = {0.5 / 1.28e6 - 20e-9!r};" in text


def test_parameter_file_refuses_a_non_finite_value(tmp_path):
    with pytest.raises(MeasureError):
        params.write_svh(parameters(slew=math.inf), tmp_path / "params.svh")


def test_assemble_refuses_short_lists():
    with pytest.raises(MeasureError):
        params.assemble({}, {}, 1.0, [0.0] * 7, None, None, 1.0, 27.0)
