# ==============================================================================
# test_model_loop.py    tests of the real-number model in Icarus
# ==============================================================================
import math

import numpy as np
import pytest

from measure import spectrum
from measure.waves import dac_volts
from model import params

RECORD = 2 ** 14
FS     = params.FCLK
TONE   = 19 * FS / RECORD
LEVELS = [round(0.2 * k, 1) for k in range(-4, 5)]


CAPS = {"c1": [0.5e-12] * 8, "ci1": 8e-12, "cp1": 0.5e-12, "ctrim": 0.75e-12, "c2": [0.1e-12] * 8, "ci2": 0.8e-12}


def ideal(charge=(1.0,), swings=((-1.5, 1.5), (-1.5, 1.5)), memory=None, gain=1e5):
    """Parameters of an ideal loop without noise: equal units, a high-gain ota1 and the ladder's thresholds."""
    ota = {"crossover_hz": 10e6, "density_v": 12e-9, "flicker_v": 7e-6}
    outputs = list(np.round(np.arange(-1.6, 1.61, 0.1), 6))
    table = (outputs, [-value / gain for value in outputs])
    return params.assemble(CAPS, ota, 1e5, [0.1 * (k - 3.5) for k in range(8)], table, list(charge), 0.0, 27.0,
                           noise=False, integrate=370e-9, swings=swings, memory=memory)


def model(tmp_path, values):
    params.write_svh(values, tmp_path / "params.svh")
    return params.compile_model(str(tmp_path))


# ------------------------------------------------------------------------------
# Third harmonic of the sampling
# ------------------------------------------------------------------------------
def test_a_cubic_sampling_curve_gives_its_third_harmonic(tmp_path):
    # x + k x^3 with a tone of amplitude A gives A + 3 k A^3 / 4 at the tone
    # and k A^3 / 4 at its third harmonic, which is -80 dBc here.
    cube, amplitude = 2.5e-3, 0.4
    expected = 20 * math.log10((cube * amplitude ** 3 / 4) / (amplitude + 3 * cube * amplitude ** 3 / 4))
    assert expected == pytest.approx(-80.0, abs=0.05)

    # the nine nulled levels of that curve, through the fit, into the model
    coefficients, offset, _ = params.charge_fit(LEVELS, [v + cube * v ** 3 for v in LEVELS])
    assert offset == pytest.approx(0.0, abs=1e-12)
    codes, failures = params.simulate_model(model(tmp_path, ideal(coefficients)), str(tmp_path), "cubic", RECORD,
                                            amplitude=amplitude, frequency=TONE)
    volts = dac_volts(codes)
    third = spectrum.tone_dbfs(volts, FS, 3 * TONE) - spectrum.tone_dbfs(volts, FS, TONE)
    assert failures == 0
    assert third == pytest.approx(expected, abs=1.0)


def test_a_straight_sampling_curve_gives_no_third_harmonic(tmp_path):
    codes, _ = params.simulate_model(model(tmp_path, ideal()), str(tmp_path), "straight", RECORD,
                                     amplitude=0.4, frequency=TONE)
    volts = dac_volts(codes)
    assert spectrum.tone_dbfs(volts, FS, 3 * TONE) - spectrum.tone_dbfs(volts, FS, TONE) < -100


# ------------------------------------------------------------------------------
# Swing
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("level", [1.2, -1.2])
def test_an_input_beyond_full_scale_clips_both_integrators(tmp_path, level):
    # unequal levels on each side, so that a swapped sign or integrator shows
    swings = ((-1.25, 1.45), (-1.1, 1.3))
    _, _, outputs = params.simulate_model(model(tmp_path, ideal(swings=swings)), str(tmp_path), "clip", 200,
                                          trace=True, dc=level)
    for column, (low, high) in enumerate(swings):
        trace = outputs[:, column]
        assert trace.min() >= low - 1e-9 and trace.max() <= high + 1e-9
        reached = high if level > 0 else low
        assert np.count_nonzero(np.abs(trace - reached) < 1e-9) > 50


# ------------------------------------------------------------------------------
# Tracking memory
# ------------------------------------------------------------------------------
def test_each_half_of_the_units_keeps_its_own_share_of_the_previous_reference(tmp_path):
    # SEL0 to SEL3 keep +1 % of their previous reference, SEL4 to SEL7 -2 %,
    # each less the input, and int1 steps by the charge over Ci1 when its
    # virtual-ground error is nil.
    level, shares = 0.3, np.array([0.01] * 4 + [-0.02] * 4)
    values = ideal(memory=([0.01], [-0.02]), gain=1e9)
    _, _, outputs = params.simulate_model(model(tmp_path, values), str(tmp_path), "memory", 60, trace=True, dc=level)
    units = np.asarray(CAPS["c1"])
    checked = 0
    for before, after in zip(outputs[5:-1], outputs[6:]):
        previous = 2 * np.array([(int(before[2]) >> bit) & 1 for bit in range(8)]) - 1
        present = 2 * np.array([(int(after[2]) >> bit) & 1 for bit in range(8)]) - 1
        plates = level + shares * (0.8 * previous - level)
        expected = float(np.dot(units, plates - 0.8 * present)) / CAPS["ci1"]
        assert after[0] - before[0] == pytest.approx(expected, abs=2e-7)
        checked += int(np.any(previous != present))
    assert checked > 20


def test_a_run_without_the_dwa_check_gives_the_same_codes(tmp_path):
    program = model(tmp_path, ideal())
    checked, failures = params.simulate_model(program, str(tmp_path), "checked", 500, amplitude=0.4, frequency=TONE)
    unchecked, none = params.simulate_model(program, str(tmp_path), "unchecked", 500, check=False,
                                            amplitude=0.4, frequency=TONE)
    assert failures == 0 and none is None
    assert np.array_equal(checked, unchecked)
