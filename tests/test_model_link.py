import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from benches import stimulus
from model.figures import ppm_for_offset
from model.fit import BlockFit
from model.loop import Link, Transmitter, prbs7, training
from model.pulse import UI, PulseResponse

EXACT_CODE = (64, 32)
HOLD_WORDS = 1000
SETTLE_WORDS = 100


def fit_at_500mhz(**changes):
    """The tt provisional fit with the ring running at exactly 500 MHz at code (64, 32)."""
    data = json.loads(Path("tests/cases/provisional_fit_tt.json").read_text())
    data["ring_points"] = [[0, 0, 2.5e8], [64, 32, 5e8], [127, 63, 6.9e8]]
    data.update(changes)
    return BlockFit.from_dict(data)


def run(link, words, code=EXACT_CODE, cp_en=1):
    return [link.word(*code, cp_en) for _ in range(words)]


def phase_into_bit(fit, into_bit):
    """Transmitter phase that puts data sample i of ring cycle c into_bit UI into received bit 5 c + i."""
    return -PulseResponse(fit.step_response).crossing_s / UI - into_bit


# FREE-RUNNING RING

def test_exact_ring_keeps_its_phase_with_pump_off():
    link = Link(fit_at_500mhz(), Transmitter("prbs7"))
    words = run(link, 500, cp_en=0)
    errors = np.array([word.phase_errors_s for word in words]).ravel()
    assert np.ptp(errors) < 1e-15
    assert all(word.period_s == pytest.approx(4e-9, abs=1e-18) for word in words)
    assert link.slips == 0
    assert link.bit_errors == 0
    assert link.bits_checked == 5000
    assert link.time_s == pytest.approx(500 * 4e-9, rel=1e-12)


def test_word_period_follows_the_code():
    link = Link(fit_at_500mhz(), Transmitter("prbs7"))
    word = link.word(96, 32, 0)
    assert word.period_s == pytest.approx(2 / link.ring.hz(96, 32), rel=1e-12)


def test_votes_follow_the_clock():
    # A clock that lags samples each edge after the transition, so the edge sample equals the next
    # data sample and votes UP. Every transition between the 1270 samples gives one vote, except the
    # last, whose slice waits for the next word's first data sample.
    fit = fit_at_500mhz()
    lagging = Link(fit, Transmitter("prbs7", phase_ui=phase_into_bit(fit, 0.75)))
    leading = Link(fit, Transmitter("prbs7", phase_ui=phase_into_bit(fit, 0.25)))
    run(lagging, 127, cp_en=0)
    run(leading, 127, cp_en=0)
    bits = prbs7(1270)
    transitions = sum(bits[k] != bits[k + 1] for k in range(1269))
    assert (lagging.up_votes, lagging.dn_votes) == (transitions, 0)
    assert (leading.up_votes, leading.dn_votes) == (0, transitions)


# PROPORTIONAL PATH

@pytest.mark.parametrize("offset", [0.002, -0.002])
def test_proportional_path_holds_two_per_mille(offset):
    fit = BlockFit.from_json("tests/cases/provisional_fit_tt.json")
    code = (66, 28)
    link = Link(fit, Transmitter("prbs7", ppm=ppm_for_offset(Link(fit, Transmitter()).ring.hz(*code), offset)))
    run(link, SETTLE_WORDS, code)
    link.reset_counts()
    run(link, HOLD_WORDS, code)
    assert link.slips == 0
    assert link.bit_errors == 0
    assert link.bits_checked == 10 * HOLD_WORDS


@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_two_percent_off_slips(offset):
    fit = BlockFit.from_json("tests/cases/provisional_fit_tt.json")
    code = (66, 28)
    link = Link(fit, Transmitter("prbs7", ppm=ppm_for_offset(Link(fit, Transmitter()).ring.hz(*code), offset)))
    run(link, 200, code)
    assert link.slips > 5
    assert link.bit_errors > 0


def test_backward_pump_samples_the_crossings():
    # UP and DN units swapped: each vote pushes the clock away from the crossing it saw, so the loop settles with
    # the edge samplers mid-bit and the data samplers near the crossings.
    fit = BlockFit.from_json("tests/cases/provisional_fit_tt.json")
    backward = dataclasses.replace(fit, pump_up_frac=-fit.pump_dn_frac, pump_dn_frac=-fit.pump_up_frac)
    code = (66, 28)
    link = Link(backward, Transmitter("prbs7", ppm=ppm_for_offset(Link(fit, Transmitter()).ring.hz(*code), 0.002)))
    run(link, SETTLE_WORDS, code)
    link.reset_counts()
    run(link, HOLD_WORDS, code)
    assert abs(link.phase_error_s) > UI / 4
    assert link.bit_errors > 0.05 * link.bits_checked


def test_vote_acts_after_the_detector_delay():
    # One rising edge per 100 bits and the clock lagging it by a quarter UI: the first data sample whose
    # phase moves is the first one later than the edge clock plus the detector delay.
    pattern = [0] * 50 + [1] * 50
    first_moved = []
    for delay in (0.5e-9, 0.7e-9):
        fit = fit_at_500mhz(detector_delay_s=delay)
        link = Link(fit, Transmitter(pattern, phase_ui=phase_into_bit(fit, 0.75)))
        errors = np.array([word.phase_errors_s for word in run(link, 10)]).ravel()
        moved = np.flatnonzero(np.abs(np.diff(errors)) > 1e-15)
        first_moved.append(int(moved[0]))
    assert first_moved[1] == first_moved[0] + 1


# RETIMER

def test_retimer_latency():
    # Ones at bits 37 and 52 are sampled by data sampler 2 in ring cycles 7 and 10. The word returned by
    # call k holds cycle 2k - 1 in bits 0 to 4 and cycle 2k in bits 5 to 9.
    pattern = [0] * 200
    pattern[37] = pattern[52] = 1
    fit = fit_at_500mhz()
    link = Link(fit, Transmitter(pattern, phase_ui=phase_into_bit(fit, 0.25)))
    words = run(link, 12, cp_en=0)
    expected = [0] * 12
    expected[4] = 1 << 2
    expected[5] = 1 << 7
    assert [word.data for word in words] == expected
    assert [word.edge for word in words] == expected


def test_idle_line_with_offsets_repeats_every_ring_cycle():
    data_offsets = [0.003, -0.002, 0.004, -0.005, 0.001]
    edge_offsets = [-0.001, 0.002, -0.003, 0.004, 0.006]
    link = Link(fit_at_500mhz(sampler_offsets_v=data_offsets + edge_offsets), Transmitter("idle"))
    words = run(link, 20)
    data_bits = [1, 0, 1, 0, 1] * 2
    edge_bits = [0, 1, 0, 1, 1] * 2
    for word in words[1:]:
        assert word.data == sum(bit << k for k, bit in enumerate(data_bits))
        assert word.edge == sum(bit << k for k, bit in enumerate(edge_bits))
    assert link.slips == 0 and link.bits_checked == 0
    assert math.isnan(link.phase_error_s)


# TRANSMITTER

def test_prbs7_matches_the_lane_stimulus():
    assert prbs7(300) == stimulus.prbs7(300)
    assert training(30) == stimulus.training(30)


def test_replaced_transmitter_keeps_the_bit_clock():
    fit = fit_at_500mhz()
    link = Link(fit, Transmitter("training", phase_ui=phase_into_bit(fit, 0.5)))
    run(link, 100, cp_en=0)
    assert link.bits_checked == 0
    link.transmitter = Transmitter("prbs7")
    run(link, 100, cp_en=0)
    assert link.slips == 0
    assert link.bit_errors == 0
    assert link.bits_checked >= 990


def test_bit_errors_count_the_wrong_sampler_only():
    offsets = [0.0, 0.0, 0.15, 0.0, 0.0] + [0.0] * 5
    link = Link(fit_at_500mhz(sampler_offsets_v=offsets), Transmitter("prbs7"))
    run(link, 200)
    assert 0 < link.bit_errors <= link.bits_checked / 5


def test_code_steps_move_the_clock():
    steps = {"worst": 30e-12, "fine": 10e-12, "recentre": 20e-12}
    codes = [(64, 32)] * 5 + [(64, 33)] * 5 + [(65, 17)] * 5 + [(63, 49)] * 5
    traces = []
    for code_step in (steps, None):
        link = Link(fit_at_500mhz(code_step_s=code_step), Transmitter("prbs7"))
        traces.append([link.word(*code, 0).phase_errors_s[:2] for code in codes])
    difference = (np.array(traces[0]) - np.array(traces[1])).ravel()
    # A fine step up and a recentring up advance the clock, and the segment recentring down retards it.
    # Each acts after ph0 of the word edge, so the first data sample of that word has not moved yet.
    expected = [0.0] * 11 + [-10e-12] * 10 + [-30e-12] * 10 + [0.0] * 9
    assert difference == pytest.approx(expected, abs=1e-15)


def test_seeded_jitter_and_noise_repeat():
    fit = fit_at_500mhz()

    def trace(seed):
        link = Link(fit, Transmitter("prbs7", random_jitter_s=3e-12, seed=seed), seed=seed, sampler_noise_v=0.002)
        return [(word.data, word.edge, word.phase_errors_s) for word in run(link, 50)]

    assert trace(1) == trace(1)
    assert trace(1) != trace(2)


def test_bad_transmitter_fails():
    for arguments in ({"pattern": "prbs9"}, {"pattern": [0, 2]}, {"pattern": []}, {"sj_uipp": -0.1},
                      {"ppm": float("nan")}):
        with pytest.raises(ValueError):
            Transmitter(**arguments)
    with pytest.raises(TypeError):
        Link(fit_at_500mhz(), "prbs7")
