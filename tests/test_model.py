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
# Sampled-charge and memory fits
# ------------------------------------------------------------------------------
LEVELS = [round(0.2 * k, 1) for k in range(-4, 5)]


def test_charge_fit_gives_back_a_known_polynomial():
    # 150 uV of offset, a gain 2e-4 high, 30 uV of square and 2.5e-3 of cube
    sampled = [150e-6 + 1.0002 * v + 30e-6 / 0.64 * v ** 2 + 2.5e-3 * v ** 3 for v in LEVELS]
    coefficients, offset, residual = params.charge_fit(LEVELS, sampled)
    assert len(coefficients) == params.CHARGE_ORDER
    assert offset == pytest.approx(150e-6, abs=1e-12)
    assert coefficients[:3] == pytest.approx([1.0002, 30e-6 / 0.64, 2.5e-3], abs=1e-10)
    assert coefficients[3:] == pytest.approx([0.0, 0.0], abs=1e-9)
    assert residual < 1e-12
    # a cube of the other sign comes back with its sign
    flipped = [150e-6 + v - 2.5e-3 * v ** 3 for v in LEVELS]
    assert params.charge_fit(LEVELS, flipped)[0][2] == pytest.approx(-2.5e-3, abs=1e-10)


def test_charge_fit_reports_what_it_leaves_out():
    # a 1 uV step at every other level is no polynomial of fifth order
    sampled = [v + (1e-6 if index % 2 else 0.0) for index, v in enumerate(LEVELS)]
    residual = params.charge_fit(LEVELS, sampled)[2]
    assert 0.2e-6 < residual < 0.6e-6


def test_charge_fit_fails_on_bad_levels():
    good = list(LEVELS)
    for levels, sampled in ((good[:7], good[:7]), (good, good[:-1]), (good[::-1], good[::-1]),
                            (good, good[:4] + [float("nan")] + good[5:]), (good, [2 * v for v in good]),
                            (good, None), ([0.1 * v for v in good], good)):
        with pytest.raises(MeasureError):
            params.charge_fit(levels, sampled)


def test_memory_fit_gives_eps_of_the_input():
    levels = [-0.8, -0.4, 0.0, 0.4, 0.8]
    eps = [2e-3 + 1e-3 * v + 4e-3 * v ** 2 for v in levels]
    assert params.memory_fit(levels, eps) == pytest.approx([2e-3, 1e-3, 4e-3], abs=1e-12)
    with pytest.raises(MeasureError):
        params.memory_fit(levels[:2], eps[:2])
    with pytest.raises(MeasureError):
        params.memory_fit(levels, [0.9] * 5)


# ------------------------------------------------------------------------------
# Swing
# ------------------------------------------------------------------------------
def table_with_swing(low, high, gain=3000.0):
    """A DC table whose gain is flat to about 1 V and falls steeply, a tenth at the given outputs."""
    outputs = np.round(np.arange(-1.6, 1.61, 0.05), 6)
    middles = (outputs[1:] + outputs[:-1]) / 2
    # the gain falls as a straight line in log from 1 V to its tenth at the swing
    gains = np.full(middles.size, gain)
    for sign, edge in ((1, high), (-1, low)):
        outside = sign * middles > 1.0
        share = (np.abs(middles[outside]) - 1.0) / (abs(edge) - 1.0)
        gains[outside] = gain * 10 ** (-share)
    errors = np.concatenate([[0.0], -np.cumsum(np.diff(outputs) / gains)])
    return outputs, errors - np.interp(0.0, outputs, errors)


def test_swing_is_where_the_gain_falls_to_a_tenth_on_each_side():
    low, high = params.swing(*table_with_swing(-1.3, 1.45))
    assert low == pytest.approx(-1.3, abs=5e-3)
    assert high == pytest.approx(1.45, abs=5e-3)
    low, high = params.swing(*table_with_swing(-1.45, 1.3))
    assert low == pytest.approx(-1.45, abs=5e-3)
    assert high == pytest.approx(1.3, abs=5e-3)


def test_swing_stops_at_the_end_of_a_table_that_holds_its_gain():
    outputs = np.round(np.arange(-1.0, 1.01, 0.1), 6)
    assert params.swing(outputs, -outputs / 3000) == pytest.approx((-1.0, 1.0))


def test_swing_fails_on_a_bad_table():
    outputs, errors = table_with_swing(-1.3, 1.45)
    with pytest.raises(MeasureError):
        params.swing(outputs, -errors)
    with pytest.raises(MeasureError):
        params.swing(outputs[:-1], errors)
    with pytest.raises(MeasureError):
        params.swing(outputs[outputs > 0], errors[outputs > 0])
    broken = errors.copy()
    broken[5] = float("nan")
    with pytest.raises(MeasureError):
        params.swing(outputs, broken)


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
                             [1.0], 30e6, 27.0, integrate=370e-9, swings=((-1.4, 1.5), (-1.3, 1.45)))
    values.update(change)
    return values


def test_parameter_file_holds_every_value(tmp_path):
    path = tmp_path / "params.svh"
    params.write_svh(parameters(), path)
    text = path.read_text()
    assert "c1[7] = 5e-13;" in text
    assert "error_points = 3;" in text
    assert "charge_poly[0] = 1.0;" in text and "charge_poly[4] = 0.0;" in text
    assert "charge2_poly[1] = 1.0;" in text
    assert "memory_low_poly[2] = 0.0;" in text and "memory_high_poly[0] = 0.0;" in text
    assert "swing1_low = -1.4;" in text and "swing2_high = 1.45;" in text
    assert "kelvin = 300.15;" in text
    assert "noise_on = 1;" in text
    assert "t_integrate = 3.7e-07;" in text


def test_the_memory_halves_keep_their_order(tmp_path):
    caps = {"c1": [0.5e-12] * 8, "ci1": 8e-12, "cp1": 0.5e-12, "ctrim": 0.75e-12, "c2": [0.1e-12] * 8, "ci2": 0.8e-12}
    ota = {"crossover_hz": 10e6, "density_v": 12e-9, "flicker_v": 7e-6}
    values = params.assemble(caps, ota, 3000.0, [0.0] * 8, ([-0.6, 0.0, 0.6], [2e-4, 0.0, -2e-4]), [1.0], 0.0, 27.0,
                             integrate=370e-9, swings=((-1.4, 1.5), (-1.3, 1.45)), memory=([1e-4], [-6e-4, 2e-5]))
    params.write_svh(values, tmp_path / "params.svh")
    text = (tmp_path / "params.svh").read_text()
    assert "memory_low_poly[0] = 0.0001;" in text and "memory_low_poly[1] = 0.0;" in text
    assert "memory_high_poly[0] = -0.0006;" in text and "memory_high_poly[1] = 2e-05;" in text


def test_parameter_file_refuses_a_non_finite_value(tmp_path):
    with pytest.raises(MeasureError):
        params.write_svh(parameters(slew=math.inf), tmp_path / "params.svh")


def test_assemble_refuses_short_lists_and_missing_edges():
    caps = {"c1": [0.5e-12] * 8, "ci1": 8e-12, "cp1": 0.5e-12, "ctrim": 0.75e-12, "c2": [0.1e-12] * 8, "ci2": 0.8e-12}
    ota = {"crossover_hz": 10e6, "density_v": 12e-9, "flicker_v": 7e-6}
    thresholds = [0.0] * 8
    table = ([-0.6, 0.0, 0.6], [2e-4, 0.0, -2e-4])
    swings = ((-1.4, 1.5), (-1.3, 1.45))
    with pytest.raises(MeasureError):
        params.assemble({}, {}, 1.0, [0.0] * 7, None, None, 1.0, 27.0)
    with pytest.raises(MeasureError):
        params.assemble(caps, ota, 3000.0, thresholds, table, [1.0], 0.0, 27.0, swings=swings)
    with pytest.raises(MeasureError):
        params.assemble(caps, ota, 3000.0, thresholds, table, [1.0], 0.0, 27.0, integrate=400e-9, swings=swings)
    with pytest.raises(MeasureError):
        params.assemble(caps, ota, 3000.0, thresholds, table, [1.0], 0.0, 27.0, integrate=370e-9,
                        swings=((1.4, -1.5), (-1.3, 1.45)))
    with pytest.raises(MeasureError):
        params.assemble(caps, ota, 3000.0, thresholds, table, [1.0] * 6, 0.0, 27.0, integrate=370e-9, swings=swings)
