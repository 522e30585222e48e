import math

import numpy as np
import pytest

from model import figures
from model.budget import timing_budget, voltage_budget
from model.fit import BlockFit
from model.jitter import OFFSET_PPM, ToleranceSearch, jitter_tolerance, sj_transmitter
from model.loop import Link, Transmitter
from model.pulse import UI
from model.ring import RingFit

PRBS7_DENSITY = 64 / 127
VOTES_PER_FINE_STEP = 8
DAC_DELAY_WORDS = 6


def fit(corner="tt"):
    return BlockFit.from_json(f"tests/cases/provisional_fit_{corner}.json")


# INTEGRAL GAIN

def test_delayed_integrator_limit():
    assert figures.delay_cycles(32e-9) == 4
    assert figures.delay_cycles(24e-9) == 3
    assert figures.delay_cycles(25e-9) == 4
    assert figures.integrator_limit(4) == pytest.approx(0.3473, abs=1e-4)
    assert figures.integrator_limit(0) == pytest.approx(2.0)


def test_integral_gain_per_cycle():
    ss = fit("ss")
    code = (65, 34)
    ring = RingFit(ss.ring_points)
    drift = ring.fine_lsb_hz(*code) / ring.hz(*code) * 8e-9
    step = 170e-12 * 0.00975
    assert figures.phase_step_per_vote(ss) == pytest.approx(step)
    assert figures.integral_gain_per_cycle(ss, code) == pytest.approx(drift / (8 * step))
    assert figures.integral_gain_per_cycle(ss, code, 16) == pytest.approx(drift / (16 * step))
    # about 0.035 % per fine step at ss gives 2.8 ps of drift a cycle
    assert drift == pytest.approx(2.8e-12, rel=0.05)


def test_pull_in_never_reached_gives_the_run_length(monkeypatch):
    # a phase that swings 0.3 UI either side of its mean never comes within the band
    class Swinging:
        def __init__(self, *args, **kwargs):
            self.sign = 1

        def word(self, *args):
            self.sign = -self.sign
            return type("Word", (), {"phase_errors_s": np.full(10, 0.3 * UI * self.sign)})()

    monkeypatch.setattr(figures, "Link", Swinging)
    assert figures.pull_in_bits(fit(), code=(64, 32), words=20, starts=2) == 200


def test_hold_range_against_the_saturated_pump():
    tt = fit("tt")
    hold = figures.hold_range(tt, (66, 28), words=300, steps=6)
    fast_limit = PRBS7_DENSITY * 369e-12 * tt.pump_dn_frac / UI
    slow_limit = PRBS7_DENSITY * 369e-12 * tt.pump_up_frac / UI
    assert 0.8 * fast_limit <= hold.fast <= fast_limit + 5e-4
    assert 0.8 * slow_limit <= hold.slow <= slow_limit + 5e-4
    assert hold.both == min(hold.fast, hold.slow)


# BUDGETS

def test_voltage_budget_of_the_plan():
    typical = voltage_budget(0.150, 0.004, 0.006)
    assert typical.offsets_v == pytest.approx(math.hypot(0.012, 0.018))
    assert typical.left_v == pytest.approx(0.0534, abs=1e-4)
    slow = voltage_budget(0.060, 0.004, 0.006)
    assert slow.left_v == pytest.approx(0.0084, abs=1e-4)
    with pytest.raises(ValueError):
        voltage_budget(float("nan"), 0.004, 0.006)
    with pytest.raises(ValueError):
        voltage_budget(0.1, -0.004, 0.006)


def test_timing_budget():
    budget = timing_budget(350e-12, 26e-12)
    assert budget.margin_s == pytest.approx(150e-12)
    assert budget.allowances_s == pytest.approx(76e-12)
    assert budget.left_s == pytest.approx(274e-12)


# JITTER

def test_sinusoidal_jitter_amplitude_and_period():
    transmitter = Transmitter("prbs7", sj_uipp=0.3, sj_hz=1e6)
    n = np.arange(2500)
    displacement = transmitter.sj_s(n)
    assert np.ptp(displacement) == pytest.approx(0.3 * UI, rel=1e-3)
    assert displacement[625] == pytest.approx(0.15 * UI, rel=1e-6)


def test_sinusoidal_jitter_reaches_the_samples():
    # with the pump off and the ring at the transmitter's rate the phase error swings by exactly the SJ
    tt = fit("tt")
    code = (66, 28)
    ppm = figures.ppm_for_offset(RingFit(tt.ring_points).hz(*code), 0.0)
    link = Link(tt, Transmitter("prbs7", ppm=ppm, sj_uipp=0.2, sj_hz=1e6))
    errors = np.array([link.word(*code, 0).phase_errors_s for _ in range(250)]).ravel()
    assert np.ptp(errors) == pytest.approx(0.2 * UI, rel=0.01)


def test_tolerance_search_brackets_the_edge():
    result = jitter_tolerance(lambda amplitude: amplitude < 0.7)
    assert 0.68 <= result.uipp < 0.7
    assert result.bounded
    assert jitter_tolerance(lambda amplitude: True) == (8.0, False)
    assert jitter_tolerance(lambda amplitude: False).uipp == 0.0
    search = ToleranceSearch()
    search.record(True)
    assert search.amplitude_uipp == pytest.approx(0.2)


class IntegralStandIn:
    """Fine code stepped by one for every 8 net votes counted from the words, DAC_DELAY_WORDS later."""

    def __init__(self, coarse, fine):
        self.coarse, self.fine = coarse, fine
        self.net = 0
        self.previous = None
        self.scheduled = []

    def codes(self, word, now):
        data = [word.data >> k & 1 for k in range(10)]
        edge = [word.edge >> k & 1 for k in range(10)]
        pairs = [(data[k], edge[k], data[k + 1]) for k in range(9)]
        if self.previous is not None:
            pairs.insert(0, self.previous + (data[0],))
        self.previous = (data[9], edge[9])
        for this, between, following in pairs:
            if this != following:
                self.net += 1 if between == following else -1
        if abs(self.net) >= VOTES_PER_FINE_STEP:
            direction = 1 if self.net > 0 else -1
            self.net -= direction * VOTES_PER_FINE_STEP
            self.scheduled.append((now + DAC_DELAY_WORDS, direction))
        while self.scheduled and self.scheduled[0][0] <= now:
            self.fine += self.scheduled.pop(0)[1]
        return self.coarse, self.fine


def sj_run(amplitude_uipp, bits, integral):
    """PRBS7 with 300 ppm and SJ after 100 words of lock, the fine code fixed or driven by the stand-in."""
    tt = fit("tt")
    code = RingFit(tt.ring_points).code_for(5e8)
    link = Link(tt, Transmitter("prbs7", ppm=OFFSET_PPM))
    control = IntegralStandIn(*code)
    coarse, fine = code
    for count in range(100 + bits // 10):
        if count == 100:
            link.transmitter = sj_transmitter(amplitude_uipp)
            link.reset_counts()
        word = link.word(coarse, fine, 1)
        if integral:
            coarse, fine = control.codes(word, count)
    return link


def test_jitter_tolerance_of_the_proportional_path():
    # The pump holds at most the PRBS7 vote density times the full-swing step, so the SJ slope
    # pi f A UI plus the offset reaches that hold near A = 4.2 UIpp at tt. A short excess over the
    # hold costs phase rather than bits, so the tolerance may lie somewhat above the slope limit.
    tt = fit("tt")
    hold = PRBS7_DENSITY * 369e-12 * tt.pump_up_frac / UI
    code = RingFit(tt.ring_points).code_for(5e8)
    ring_slow = 1 - RingFit(tt.ring_points).hz(*code) / 5e8
    slope_limit = (hold - OFFSET_PPM * 1e-6 - ring_slow) / (math.pi * 1e6 * UI)
    clean = sj_run(0.3, 3000, integral=False)
    assert clean.bit_errors == 0 and clean.bits_checked >= 2990
    search = ToleranceSearch(first_uipp=1.0, resolution_uipp=0.25)
    proportional = jitter_tolerance(lambda amplitude: sj_run(amplitude, 3000, False).bit_errors == 0, search)
    assert proportional.bounded
    assert 0.9 * slope_limit <= proportional.uipp <= 1.5 * slope_limit

    search = ToleranceSearch(first_uipp=1.0, resolution_uipp=0.25)
    both = jitter_tolerance(lambda amplitude: sj_run(amplitude, 3000, True).bit_errors == 0, search)
    assert both.uipp >= proportional.uipp
