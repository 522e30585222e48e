import math
from typing import NamedTuple

import numpy as np

from model.detector import DN, UP, PulseWidth, phase_step_per_vote_s
from model.loop import Link, Transmitter, prbs7
from model.pulse import UI, PulseResponse
from model.ring import RingFit

BIT_RATE = 2.5e9
TARGET_HZ = 500e6
CONTROLLER_CYCLE_S = 8e-9
VOTE_TO_DAC_S = 32e-9       # the controller's stated limit
VOTES_PER_STEP = {"fine": 8, "locked": 16}
STEP_AMPLITUDE_V = 0.02

# SIMULATION COUNTS
SETTLE_WORDS = 250
HOLD_WORDS = 1000
HOLD_SEARCH_STEPS = 8
HOLD_SEARCH_TOP = 0.02
PULL_IN_WORDS = 500
PULL_IN_STARTS = 8
PULL_IN_BAND_UI = 0.1
LIMIT_CYCLE_WORDS = 1000


class HoldRange(NamedTuple):
    fast: float             # largest fraction the ring may run fast
    slow: float

    @property
    def both(self):
        return min(self.fast, self.slow)


def ppm_for_offset(ring_hz, offset):
    """Transmitter ppm that leaves the ring running offset (fraction, positive for fast) against it."""
    return (ring_hz * 5 / BIT_RATE / (1 + offset) - 1) * 1e6


def phase_step_per_vote(fit, amplitude_v=STEP_AMPLITUDE_V):
    """Smaller of the UP and DN clock steps (s) at the given edge sampler input."""
    return min(phase_step_per_vote_s(fit, amplitude_v, UP), phase_step_per_vote_s(fit, amplitude_v, DN))


def holds(fit, code, offset, words=HOLD_WORDS, settle=SETTLE_WORDS, seed=1):
    """True if the proportional path alone, at fixed codes on PRBS7, keeps the ring from slipping."""
    link = Link(fit, Transmitter("prbs7", ppm=ppm_for_offset(_ring_hz(fit, code), offset)), seed=seed)
    for _ in range(settle):
        link.word(*code, 1)
    link.reset_counts()
    for _ in range(words):
        link.word(*code, 1)
    return link.slips == 0


def hold_range(fit, code=None, words=HOLD_WORDS, steps=HOLD_SEARCH_STEPS, top=HOLD_SEARCH_TOP):
    """Largest frequency offset held either way, by bisection between 0 and top."""
    code = code or _code(fit)
    limits = []
    for sign in (1, -1):
        low, high = 0.0, top
        if holds(fit, code, sign * high, words):
            limits.append(high)
            continue
        for _ in range(steps):
            middle = (low + high) / 2
            if holds(fit, code, sign * middle, words):
                low = middle
            else:
                high = middle
        limits.append(low)
    return HoldRange(*limits)


def pull_in_bits(fit, code=None, words=PULL_IN_WORDS, starts=PULL_IN_STARTS, band_ui=PULL_IN_BAND_UI):
    """Bits until the phase first comes within band_ui of where it settles, worst of starts spread over one UI.
    A loop whose phase never comes within the band, such as one with its pump wired backwards, gives the run's
    length in bits."""
    code = code or _code(fit)
    ppm = ppm_for_offset(_ring_hz(fit, code), 0.0)
    worst = 0
    for start in range(starts):
        link = Link(fit, Transmitter("prbs7", ppm=ppm, phase_ui=start / starts))
        errors = np.array([link.word(*code, 1).phase_errors_s for _ in range(words)]).ravel()
        settled = np.mean(errors[-len(errors) // 5:])
        inside = np.flatnonzero(np.abs(errors - settled) <= band_ui * UI)
        worst = max(worst, int(inside[0]) if len(inside) else len(errors))
    return worst


def limit_cycle_s(fit, code=None, words=LIMIT_CYCLE_WORDS, settle=SETTLE_WORDS):
    """Peak-to-peak phase error (s) of the data samples once locked with no frequency offset."""
    code = code or _code(fit)
    link = Link(fit, Transmitter("prbs7", ppm=ppm_for_offset(_ring_hz(fit, code), 0.0)))
    for _ in range(settle):
        link.word(*code, 1)
    errors = np.array([link.word(*code, 1).phase_errors_s for _ in range(words)]).ravel()
    return float(errors.max() - errors.min())


def delay_cycles(vote_to_dac_s=VOTE_TO_DAC_S, cycle_s=CONTROLLER_CYCLE_S):
    return math.ceil(vote_to_dac_s / cycle_s - 1e-9)


def integrator_limit(cycles):
    """Largest gain per cycle at which a delayed integrator stays stable, 2 sin(pi / (2 (2D + 1)))."""
    return 2 * math.sin(math.pi / (2 * (2 * cycles + 1)))


def integral_gain_per_cycle(fit, code=None, votes_per_step=VOTES_PER_STEP["fine"], step_s=None):
    """Fine step's phase drift over a controller cycle divided by votes per step times the phase step per vote."""
    code = code or _code(fit)
    ring = RingFit.of(fit)
    drift = ring.fine_lsb_hz(*code) / ring.hz(*code) * CONTROLLER_CYCLE_S
    return drift / (votes_per_step * (step_s or phase_step_per_vote(fit)))


def _code(fit):
    return RingFit.of(fit).code_for(TARGET_HZ)


def _ring_hz(fit, code):
    return RingFit.of(fit).hz(*code)


def summary(fit, code=None):
    """The pulse response's eyes and the loop figures at code (default: the code nearest 500 MHz), by name."""
    ring = RingFit.of(fit)
    code = code or ring.code_for(TARGET_HZ)
    pulse = PulseResponse(fit.step_response)
    width = PulseWidth(fit.pulse_width_s)
    bits = prbs7(127)
    prbs_eye = pulse.pattern_eye(bits)
    worst_eye = pulse.worst_case_eye()
    cursors = pulse.cursors()
    values = {
        "main_cursor_mv": cursors.main_v * 1e3,
        "prbs7_eye_mv": prbs_eye.height_v * 1e3,
        "worst_case_eye_mv": worst_eye.height_v * 1e3,
        "prbs7_eye_width_ps": pulse.eye_width_s(lambda x: pulse.pattern_eye_at(bits, x), prbs_eye.time_s) * 1e12,
        "worst_case_eye_width_ps": pulse.eye_width_s(pulse.worst_case_eye_at, worst_eye.time_s) * 1e12,
        "model_ring_error_pct": (ring.hz(*code) / TARGET_HZ - 1) * 100,
        "fine_lsb_pct": ring.fine_lsb_hz(*code) / ring.hz(*code) * 100,
        "dead_band_mv": width.dead_band_v * 1e3,
    }
    for amplitude, label in ((STEP_AMPLITUDE_V, "20mv"), (width.v_full, "full")):
        values[f"phase_step_up_{label}_ps"] = phase_step_per_vote_s(fit, amplitude, UP) * 1e12
        values[f"phase_step_dn_{label}_ps"] = phase_step_per_vote_s(fit, amplitude, DN) * 1e12
    for state, votes in VOTES_PER_STEP.items():
        values[f"integral_gain_{state}"] = integral_gain_per_cycle(fit, code, votes)
    values["integral_gain_limit"] = integrator_limit(delay_cycles())
    hold = hold_range(fit, code)
    values["hold_fast_pct"] = hold.fast * 100
    values["hold_slow_pct"] = hold.slow * 100
    values["pull_in_bits"] = pull_in_bits(fit, code)
    values["limit_cycle_ps"] = limit_cycle_s(fit, code) * 1e12
    return values
