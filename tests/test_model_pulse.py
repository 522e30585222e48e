import math

import numpy as np
import pytest

from benches import measure
from model.fit import BlockFit, FitError
from model.loop import prbs7
from model.pulse import UI, PulseResponse, eye_error_pct

STEP_DT = 10e-12
T0 = 1e-9


def step_from_rise(rise, length_ui, v0):
    """Step response record whose rise after T0 is rise(x)."""
    times = np.arange(0.0, T0 + length_ui * UI, STEP_DT)
    volts = [v0 + (rise(t - T0) if t > T0 else 0.0) for t in times]
    return {"dt_s": STEP_DT, "t0_s": T0, "volts": volts}


def triangle(x, centre):
    return max(0.0, 1 - abs(x - centre) / UI)


# PULSE RESPONSE

def test_superposition_against_hand_case():
    # linear rise over one UI from -0.1 to 0.1 V, so p(x) climbs to 0.1 V at one UI and falls back by two
    pulse = PulseResponse(step_from_rise(lambda x: 0.2 * min(x / UI, 1.0), 8, -0.1))
    times_ui = [-1, 0.5, 1, 1.5, 2, 3, 3.5, 4, 4.5, 6]
    expected = [0.0, 0.05, 0.1, 0.0, -0.1, 0.1, 0.1, 0.1, 0.05, 0.0]
    values = pulse.waveform([1, 0, 1, 1], np.array(times_ui) * UI, 0.0)
    assert values == pytest.approx(expected, abs=1e-9)


def test_pulse_is_half_the_step_difference():
    pulse = PulseResponse(step_from_rise(lambda x: 0.3 * (1 - math.exp(-x / 200e-12)), 12, -0.15))
    x = np.array([100e-12, 400e-12, 700e-12, 1500e-12])
    assert pulse.pulse(x) == pytest.approx((pulse.step_rise(x) - pulse.step_rise(x - UI)) / 2, abs=1e-12)
    assert pulse.v_mid == pytest.approx(0.0, abs=1e-6)
    assert pulse.swing == pytest.approx(0.3, rel=1e-4)
    assert pulse.crossing_s == pytest.approx(200e-12 * math.log(2), abs=1e-12)


def test_first_order_cursors():
    tau = 250e-12
    pulse = PulseResponse(step_from_rise(lambda x: 0.4 * (1 - math.exp(-x / tau)), 16, -0.2))
    cursors = pulse.cursors()
    ratio = math.exp(-UI / tau)
    assert cursors.time_s == pytest.approx(UI, abs=1e-12)
    assert cursors.main_v == pytest.approx(0.2 * (1 - ratio), rel=1e-4)
    assert cursors.post_v[0] / cursors.main_v == pytest.approx(ratio, rel=1e-3)
    assert cursors.post_v[1] / cursors.post_v[0] == pytest.approx(ratio, rel=1e-3)
    assert max(abs(value) for value in cursors.pre_v) < 1e-6


def test_falling_step_fails():
    with pytest.raises(FitError, match="rise"):
        PulseResponse(step_from_rise(lambda x: -0.2 * min(x / UI, 1.0), 8, 0.1))


# EYES

def tailed_pulse(main, tail):
    """Main cursor at one UI and equal post-cursors at 6 and 7 UI, where PRBS7 realises only half the tail."""
    def rise(x):
        return 2 * sum(main * triangle(x - k * UI, UI) + tail * (triangle(x - k * UI, 7 * UI)
                                                                 + triangle(x - k * UI, 8 * UI))
                       for k in range(int(x / UI) + 2))
    return PulseResponse(step_from_rise(rise, 14, -(main + 2 * tail)))


def test_peak_distortion_against_prbs7_eye():
    # In PRBS7 b(n) = b(n - 6) xor b(n - 7), so the two tail cursors cancel under every one and add under
    # every zero: the PRBS7 eye is 2 (main - tail), the worst case 2 (main - 2 tail).
    pulse = tailed_pulse(0.1, 0.01)
    prbs_eye = pulse.pattern_eye(prbs7(127))
    worst = pulse.worst_case_eye()
    assert prbs_eye.height_v == pytest.approx(0.18, abs=1e-6)
    assert worst.height_v == pytest.approx(0.16, abs=1e-6)
    assert prbs_eye.time_s == pytest.approx(UI, abs=1e-12)
    assert worst.time_s == pytest.approx(UI, abs=1e-12)


def test_pattern_eye_takes_lowest_one_and_highest_zero():
    pulse = tailed_pulse(0.1, 0.0)
    assert pulse.pattern_eye([1, 0]).height_v == pytest.approx(0.2, abs=1e-6)
    with pytest.raises(ValueError):
        pulse.pattern_eye([1, 1, 1])


def test_lane_measurement_of_model_waveform():
    # the lane's own eye measurement, bits and phase search on the synthesised CTLE output
    fit = BlockFit.from_json("tests/cases/provisional_fit_tt.json")
    pulse = PulseResponse(fit.step_response)
    bits = prbs7(381)
    start = 1e-9
    time = np.arange(0.0, start + 385 * UI, 20e-12)
    wave = pulse.waveform(bits, time, start)
    phases = [k * UI / 40 for k in range(40)]
    heights = [measure.eye_height(time, wave, UI, start + 127 * UI, bits[127:254], latency, phases)[0]
               for latency in range(12)]
    assert max(heights) == pytest.approx(pulse.pattern_eye(prbs7(127)).height_v, abs=1e-3)
    assert max(heights) == pytest.approx(0.269, abs=2e-3)


def test_eye_width_of_a_known_eye():
    pulse = tailed_pulse(0.1, 0.0)
    # two triangles meeting: the eye 2 (0.1 (1 - |d| / UI) - 0.1 |d| / UI) closes at |d| = UI / 2
    width = pulse.eye_width_s(pulse.worst_case_eye_at, UI)
    assert width == pytest.approx(UI, abs=3e-12)
    level = pulse.eye_width_s(pulse.worst_case_eye_at, UI, level_v=0.1)
    assert level == pytest.approx(UI / 2, abs=3e-12)


def test_eye_error_pct():
    assert eye_error_pct(0.2, 0.25) == pytest.approx(20.0)
    assert eye_error_pct(0.3, 0.25) == pytest.approx(20.0)
    assert eye_error_pct(0.25, 0.2) == pytest.approx(25.0)
    with pytest.raises(ValueError):
        eye_error_pct(0.2, 0.0)
    with pytest.raises(ValueError):
        eye_error_pct(0.2, float("nan"))
