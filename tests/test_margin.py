import numpy as np
import pytest

from benches import lane, margin, stimulus
from benches.ngspice import BenchError
from model.pulse import PulseResponse

VDD = 1.2
STEP = 20e-12
FIRST_EDGE = 3e-9
LATENCY_BITS = 7
WORDS = 37
WINDOW_FROM = FIRST_EDGE + 2.5 * lane.WORD_PERIOD    # the comparison starts at word 3


def synthetic_run(bits, flip=None, edge_bits=None):
    """Retimer outputs of an open-loop lane: word w holds bits w * 10 + k + LATENCY_BITS on data k and the next
    bit on edge k, UP pulses in words w % 3 != 0 and DN pulses in the others."""
    time = np.arange(0.0, FIRST_EDGE + (WORDS + 1.5) * lane.WORD_PERIOD, STEP)
    edges = FIRST_EDGE + np.arange(WORDS + 2) * lane.WORD_PERIOD
    clock = np.zeros_like(time)
    for edge in edges:
        clock[(time >= edge) & (time < edge + lane.WORD_PERIOD / 2)] = VDD
    vectors = {"clk_word": clock}

    word = np.floor((time - FIRST_EDGE - 0.3e-9) / lane.WORD_PERIOD).astype(int)
    valid = (word >= 0) & (word < WORDS)
    sent = np.array(bits)
    if flip is not None:
        sent[flip] ^= 1
    for k in range(10):
        for sampler, stream, shift in (("data", sent, 0), ("edge", edge_bits, 1)):
            stream = sent if stream is None else stream
            level = np.zeros_like(time)
            level[valid] = stream[word[valid] * 10 + k + LATENCY_BITS + shift] * VDD
            vectors[f"{sampler}{k}"] = level

    in_word = (time - FIRST_EDGE) % lane.WORD_PERIOD
    pulse = (in_word > 1e-9) & (in_word < 1.3e-9) & (time > FIRST_EDGE)
    of_word = np.floor((time - FIRST_EDGE) / lane.WORD_PERIOD).astype(int)
    for k in range(5):
        vectors[f"up{k}"] = np.where(pulse & (of_word % 3 != 0) & (k == 0), VDD, 0.0)
        vectors[f"dn{k}"] = np.where(pulse & (of_word % 3 == 0) & (k == 0), VDD, 0.0)
    return time, vectors


@pytest.fixture(scope="module")
def bits():
    return stimulus.prbs7(3 * 127)


# SCAN PLAN

def test_runs_cover_one_ui_with_both_samplers():
    runs = margin.scan_runs()
    assert len(runs) == 8
    phases = sorted([run["data_phase_ps"] for run in runs] + [run["edge_phase_ps"] for run in runs])
    assert phases == list(range(-200, 200, 25))
    late = next(run for run in runs if run["data_phase_ps"] == 25)
    assert late["delay_ps"] == 375 and late["edge_phase_ps"] == -175
    early = next(run for run in runs if run["data_phase_ps"] == -50)
    assert early["delay_ps"] == 50 and early["edge_phase_ps"] == 150


@pytest.mark.parametrize("text, jobs", [("4", 4), (" 2 ", 2), (4, 4)])
def test_job_count(text, jobs):
    assert margin.job_count(text) == jobs


@pytest.mark.parametrize("text", ["0", "-1", "2.5", "30s", ""])
def test_job_count_that_is_no_count_fails(text):
    with pytest.raises(BenchError):
        margin.job_count(text)


# ONE RUN

def test_clean_run(bits):
    points = margin.sampler_points(VDD, *synthetic_run(bits), bits, WINDOW_FROM)
    data, edge = points["data"], points["edge"]
    assert data["errors"] == 0 and edge["errors"] == 0
    assert data["bits"] == 310 and edge["bits"] == 310
    assert data["latency"] == 3 * 10 + LATENCY_BITS
    assert edge["latency"] == data["latency"] + 1
    # 31 words from word 3: words 3, 6 .. 33 vote DN
    assert (data["up"], data["dn"]) == (20, 11)
    assert abs(data["drift_s"]) <= STEP * 1.01          # edges on the time grid


def test_one_flipped_bit_is_one_error(bits):
    points = margin.sampler_points(VDD, *synthetic_run(bits, flip=200), bits, WINDOW_FROM)
    assert points["data"]["errors"] == 1
    assert points["edge"]["errors"] == 1


def test_alignment_that_does_not_stand_clear_counts_every_bit(bits):
    noise = np.random.default_rng(7).integers(0, 2, len(bits))
    points = margin.sampler_points(VDD, *synthetic_run(bits, edge_bits=noise), bits, WINDOW_FROM)
    assert points["edge"]["ambiguous"]
    assert points["edge"]["errors"] == points["edge"]["bits"] == 310
    assert points["data"]["errors"] == 0


def test_run_too_short_to_compare_fails(bits):
    with pytest.raises(ValueError):
        margin.sampler_points(VDD, *synthetic_run(bits), bits, FIRST_EDGE + 22.5 * lane.WORD_PERIOD)


def test_run_missing_a_sampler_output_fails(bits):
    time, vectors = synthetic_run(bits)
    del vectors["edge3"]
    with pytest.raises(KeyError):
        margin.sampler_points(VDD, time, vectors, bits, WINDOW_FROM)


# CLOCK DRIFT

@pytest.mark.parametrize("slow", [1e-3, -2e-3])
def test_clock_drift(slow):
    period = 4e-9
    edges = np.arange(21) * period * (1 + slow)
    error, drift = margin.clock_drift(edges, period, 0.0, 1e-6)
    assert error == pytest.approx(1 / (1 + slow) - 1, rel=1e-9)
    assert drift == pytest.approx(20 * period * slow, rel=1e-9)


def test_clock_drift_window_with_two_edges_fails():
    with pytest.raises(ValueError):
        margin.clock_drift(np.arange(10) * 4e-9, 4e-9, 0.0, 5e-9)


def test_clock_drift_of_garbled_edges_fails():
    with pytest.raises(ValueError):
        margin.clock_drift([0.0, 4e-9, np.nan, 12e-9], 4e-9, 0.0, 1e-6)


# SETTLING PHASE

@pytest.mark.parametrize("error, code, steps", [(0.00106, (67, 37), 3), (-0.00106, (67, 43), -3),
                                                (0.0001, (67, 40), 0)])
def test_trim_takes_out_the_ring_error(error, code, steps):
    assert margin.trimmed_code((67, 40), error, 0.0004) == (code, steps)


def test_trim_past_the_fine_range_fails():
    with pytest.raises(BenchError):
        margin.trimmed_code((67, 2), 0.00106, 0.0004)
    with pytest.raises(BenchError):
        margin.trimmed_code((67, 62), -0.00106, 0.0004)


@pytest.mark.parametrize("error, lsb", [(float("nan"), 0.0004), (0.001, 0.0), (0.001, -0.0004)])
def test_trim_of_garbled_figures_fails(error, lsb):
    with pytest.raises(ValueError):
        margin.trimmed_code((67, 40), error, lsb)


def test_settling_phase_of_a_line():
    phases = np.arange(-100, 100, 25)
    assert margin.settling_phase(phases, 2 * (phases - 30)) == pytest.approx(30)


def test_settling_phase_interpolates_between_unequal_counts():
    assert margin.settling_phase([0, 40], [-1, 3]) == pytest.approx(10)
    assert margin.settling_phase([0, 40], [-3, 1]) == pytest.approx(30)


def test_settling_phase_in_a_run_of_zero_votes():
    assert margin.settling_phase([0, 25, 50, 75, 100], [-3, -1, 0, 0, 2]) == pytest.approx(62.5)


def test_falling_crossing_is_passed_over():
    assert margin.settling_phase([0, 25, 50], [4, -4, 4]) == pytest.approx(37.5)


@pytest.mark.parametrize("phases, votes", [
    ([0, 25, 50], [3, 1, -2]),                  # falling only: the sign is the wrong way round
    ([0, 25, 50], [0, 0, 0]),
    ([0, 25, 50, 75], [-1, 1, -1, 1]),          # two rising crossings
    ([0, 25, 50], [-1, np.nan, 1]),
    ([0, 25], [-1, 1, 2]),
    ([0, 50, 25], [-1, 1, 2]),
])
def test_settling_phase_without_one_rising_crossing_fails(phases, votes):
    with pytest.raises(ValueError):
        margin.settling_phase(phases, votes)


# MARGINS

GRID = np.arange(-175, 225, 25)


def errors_outside(low, high):
    return np.where((GRID >= low) & (GRID <= high), 0, 40)


def test_margins_on_each_side():
    early, late, first, last = margin.margins(GRID, errors_outside(-100, 125), 10.0)
    assert (early, late) == (135, 140)
    assert (first, last) == (-100, 125)


def test_margins_on_each_side_the_other_way_round():
    early, late, first, last = margin.margins(GRID, errors_outside(-75, 150), -10.0)
    assert (early, late) == (90, 185)
    assert (first, last) == (-75, 150)


def test_margins_across_the_ui_boundary():
    errors = np.where(np.isin(GRID, [-175, 200]), 5, 0)
    early, late, first, last = margin.margins(GRID, errors, 0.0)
    assert (early, late) == (175, 200)
    assert (first, last) == (-150, 175)


def test_margins_of_unsorted_points():
    order = np.random.default_rng(3).permutation(GRID.size)
    early, late, first, last = margin.margins(GRID[order], errors_outside(-100, 125)[order], 10.0)
    assert (early, late, first, last) == (135, 140, -100, 125)


def test_loop_phase_on_a_failing_point():
    assert margin.margins(GRID, errors_outside(-100, 125), 150.0) == (0, 0, None, None)


@pytest.mark.parametrize("phases, errors", [
    (GRID, np.zeros(GRID.size, dtype=int)),                  # nothing fails, so no margin is bounded
    (GRID[1:], errors_outside(-100, 125)[1:]),               # a point missing
    (GRID, errors_outside(-100, 125).astype(float)),         # counts as floats
    (GRID, -errors_outside(-100, 125)),
    (GRID, errors_outside(-100, 125)[:-1]),
])
def test_margins_of_garbled_points_fail(phases, errors):
    with pytest.raises(ValueError):
        margin.margins(phases, errors, 10.0)


def test_scan_figures():
    points = [{"phase_ps": float(phase), "sampler": "data" if -100 <= phase < 100 else "edge", "errors": int(count),
               "bits": 150, "up": 70 + int(phase), "dn": 70 - int(phase)}
              for phase, count in zip(GRID, errors_outside(-100, 125))]
    figures = margin.scan_figures(points)
    assert figures["loop_phase_ps"] == pytest.approx(0)
    assert (figures["margin_early_ps"], figures["margin_late_ps"]) == (125, 150)
    assert (figures["error_free_from_ps"], figures["error_free_to_ps"]) == (-100, 125)


def test_scan_figures_with_errors_at_the_loop_phase_fail():
    points = [{"phase_ps": float(phase), "sampler": "data" if -100 <= phase < 100 else "edge",
               "errors": int(phase == 0) * 3, "bits": 150, "up": 70 + int(phase), "dn": 70 - int(phase)}
              for phase in GRID]
    with pytest.raises(BenchError):
        margin.scan_figures(points)


# MODEL ESTIMATE

@pytest.fixture(scope="module")
def ramp():
    """A lossless channel whose step rises linearly from 50 to 150 ps after the transmitter's edge."""
    dt, before = 1e-12, 100
    time = (np.arange(2500) - before) * dt
    volts = -0.5 + np.clip((time - 50e-12) / 100e-12, 0.0, 1.0)
    return PulseResponse({"dt_s": dt, "t0_s": before * dt, "volts": volts.tolist()})


@pytest.fixture(scope="module")
def pattern():
    return stimulus.prbs7(127)


def test_model_opens_between_the_ramps(ramp, pattern):
    assert margin.model_error_share(ramp, pattern, 300e-12) == 0
    assert np.allclose(np.abs(margin.model_levels(ramp, pattern, 300e-12)), 0.5, atol=1e-6)


def test_model_early_in_the_ramp_follows_the_bit_before(ramp, pattern):
    # at 90 ps the bit has risen 40 % of the way, and the one before still holds 60 % of its swing
    symbols = 2 * np.array(pattern) - 1
    assert np.array_equal(np.sign(margin.model_levels(ramp, pattern, 90e-12)), np.roll(symbols, 1))
    assert margin.model_error_share(ramp, pattern, 90e-12) == pytest.approx(64 / 127)
    assert margin.model_error_share(ramp, pattern, 110e-12) == 0


def test_model_votes_turn_from_dn_to_up(ramp, pattern):
    # edges at 480 ps still see the old bit (clock early, DN), at 520 ps the new one (late, UP)
    assert margin.model_net_votes(ramp, pattern, 280e-12) == pytest.approx(-64 / 127)
    assert margin.model_net_votes(ramp, pattern, 320e-12) == pytest.approx(64 / 127)
    phases = np.array([260e-12, 280e-12, 320e-12, 340e-12])
    votes = [margin.model_net_votes(ramp, pattern, x) for x in phases]
    assert margin.settling_phase(phases * 1e12, votes) == pytest.approx(300)


def test_model_pattern_that_is_not_bits_fails(ramp):
    with pytest.raises(ValueError):
        margin.model_levels(ramp, [0, 1, 2, 1], 300e-12)
