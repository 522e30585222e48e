from pathlib import Path

import numpy as np
import pytest

from benches import measure
from benches.measure import UNDECIDED

CASES = Path(__file__).parent / "cases"
NS = 1e-9
PS = 1e-12


# HELPERS

def prbs7(count):
    state = 0x7F
    bits = np.zeros(count, dtype=int)
    for n in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[n] = bit
    return bits


def square_wave(period, duty, stop, edge=50 * PS, step=1 * PS, high=1.2):
    t = np.arange(0, stop, step)
    phase = np.mod(t, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * period) / edge, 0, 1)
    return t, high * (rise - fall)


def write(path, text):
    path.write_text(text)
    return path


# WAVEFORM FILES

def test_read_paired_case():
    t, vectors = measure.read_wrdata(CASES / "wrdata_paired.txt", ["v(clk)", "v(out)"])
    assert t.size == 21
    assert t[1] == pytest.approx(200 * PS)
    assert vectors["v(out)"][1] == pytest.approx(9.89322478e-01)
    assert vectors["v(clk)"][6] == 0.0


def test_read_single_scale_case():
    names = ["v(clk)", "v(out)", "i(vclk)"]
    t, vectors = measure.read_wrdata(CASES / "wrdata_single.txt", names)
    _, paired = measure.read_wrdata(CASES / "wrdata_paired.txt", ["v(clk)", "v(out)"])
    assert vectors["i(vclk)"][1] == pytest.approx(-2.10677522e-04)
    assert np.array_equal(vectors["v(out)"], paired["v(out)"])


def test_read_without_header_keeps_order(tmp_path):
    path = write(tmp_path / "plain.txt", "0 1 0 2\n1e-9 1.5 1e-9 2.5\n2e-9 1.7 2e-9 2.7\n")
    t, vectors = measure.read_wrdata(path, ["a", "b"])
    assert np.allclose(t, [0, 1 * NS, 2 * NS])
    assert np.allclose(vectors["a"], [1, 1.5, 1.7])
    assert np.allclose(vectors["b"], [2, 2.5, 2.7])


@pytest.mark.parametrize("text", [
    "0 1 0 2 9\n1 1 1 2 9\n",                       # five columns for two vectors
    "0 1 0 2\n1 1 1 2 3\n",                         # ragged row
    "0 1 0 2\n1 x 1 2\n",                           # not a number
    "0 1 0 nan\n1 1 1 2\n",                         # not finite
    "0 1 0 2\n",                                    # one row
    "time a time b\n0 1 0 2\n",                     # one row after the header
    "0 1 0 2\n0 1 0 2\n",                           # time repeats
    "1 1 1 2\n0 1 0 2\n",                           # time runs backwards
    "0 1 0 2\n1 1 2 2\n",                           # time columns disagree
    "time b time a\n0 1 0 2\n1 1 1 2\n",            # names swapped in the header
    "time a b\n0 1 0 2\n1 1 1 2\n",                # header of another layout
    "a time b time\n0 1 0 2\n1 1 1 2\n",           # scale not where expected
])
def test_read_rejects_garbled(tmp_path, text):
    path = write(tmp_path / "bad.txt", text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["a", "b"])


def test_read_takes_labels_for_header_names(tmp_path):
    path = write(tmp_path / "labels.txt", "time v(xlane.a) i(vsupply)\n0 1 2\n1e-9 1.5 2.5\n")
    _, vectors = measure.read_wrdata(path, ["a", "supply"])
    assert np.allclose(vectors["supply"], [2, 2.5])


def test_read_rejects_missing_file_and_bad_names(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt", ["a"])
    path = write(tmp_path / "plain.txt", "0 1 0 2\n1e-9 1.5 1e-9 2.5\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["a", "A"])


# EDGES AND FREQUENCY

def test_crossings_rising_and_falling():
    t = np.array([0, 1, 2, 3, 4]) * NS
    v = np.array([0, 1, 0, 1, 0])
    assert np.allclose(measure.crossings(t, v, 0.25, 1), [0.25 * NS, 2.25 * NS])
    assert np.allclose(measure.crossings(t, v, 0.25, -1), [1.75 * NS, 3.75 * NS])


def test_crossings_on_ngspice_case():
    t, vectors = measure.read_wrdata(CASES / "wrdata_paired.txt", ["v(clk)", "v(out)"])
    assert np.allclose(measure.crossings(t, vectors["v(clk)"], 0.6, 1), [100 * PS, 2100 * PS])
    assert np.allclose(measure.crossings(t, vectors["v(clk)"], 0.6, -1), [1100 * PS, 3100 * PS])


def test_crossings_rejects_bad_input():
    t = np.array([0, 1, 2]) * NS
    with pytest.raises(ValueError):
        measure.crossings(t, [0, 1, 0], 0.5, 0)
    with pytest.raises(ValueError):
        measure.crossings(t[::-1], [0, 1, 0], 0.5, 1)
    with pytest.raises(ValueError):
        measure.crossings(t, [0, 1], 0.5, 1)


@pytest.mark.parametrize("duty", [0.5, 0.3])
def test_frequency_of_500mhz_square_wave(duty):
    t, v = square_wave(2 * NS, duty, 20 * NS)
    assert measure.frequency(t, v, 0.6, 0) == pytest.approx(500e6, rel=1e-9)


def test_frequency_ignores_settling():
    t_slow, v_slow = square_wave(4 * NS, 0.5, 12 * NS)
    t_fast, v_fast = square_wave(2 * NS, 0.5, 20 * NS)
    t = np.concatenate((t_slow, t_fast + 12 * NS))
    v = np.concatenate((v_slow, v_fast))
    assert measure.frequency(t, v, 0.6, 12.5 * NS) == pytest.approx(500e6, rel=1e-9)
    assert measure.frequency(t, v, 0.6, 0) < 450e6


def test_frequency_needs_three_crossings():
    t, v = square_wave(2 * NS, 0.5, 3 * NS)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.6, 0)


def starts_high():
    # high until 1 ns, pulses at 2-3 ns and 4-5 ns, low from 5 ns to 6 ns
    t = np.linspace(0, 6 * NS, 6001)
    v = np.where(t < 1 * NS, 1.2, 0.0)
    v = np.where((t >= 2 * NS) & (t < 3 * NS), 1.2, v)
    v = np.where((t >= 4 * NS) & (t < 5 * NS), 1.2, v)
    return t, v


def test_pulse_count_counts_rising_edges_only():
    t, v = starts_high()
    assert measure.pulse_count(t, v, 0.6, 0, 6 * NS) == 2
    assert measure.crossings(t, v, 0.6, -1).size == 3


def test_pulse_count_window_is_half_open():
    t, v = starts_high()
    edge = measure.crossings(t, v, 0.6, 1)[0]
    assert measure.pulse_count(t, v, 0.6, 0, edge) == 0
    assert measure.pulse_count(t, v, 0.6, edge, 6 * NS) == 2


def test_pulse_counts_per_cycle():
    t, v = starts_high()
    counts = measure.pulse_counts(t, v, 0.6, np.array([0, 2, 4, 6]) * NS)
    assert counts.tolist() == [1, 1, 0]
    assert counts.sum() == measure.pulse_count(t, v, 0.6, 0, 6 * NS)


def test_pulse_count_rejects_window_outside_data():
    t, v = starts_high()
    with pytest.raises(ValueError):
        measure.pulse_count(t, v, 0.6, 0, 7 * NS)
    with pytest.raises(ValueError):
        measure.pulse_count(t, v, 0.6, 3 * NS, 2 * NS)


# STALE VOTES

EARLY = [1, 3, 5]           # cycles with a pulse 200 ps after the own data clock, before the neighbour's
LATE = [2, 4, 6, 7, 8]      # cycles with a pulse 600 ps after it


def slice_clocks(stop=20 * NS):
    """A slice's own data clock at 500 MHz, rising through 0.6 V at 25 ps + 2n ns, and its neighbour's 400 ps later."""
    t, own = square_wave(2 * NS, 0.5, stop)
    neighbour = np.interp(t - 400 * PS, t, own, left=0.0)
    return t, own, neighbour


def pulse_train(t, cycles, delay, width=100 * PS, edge=20 * PS):
    """Pulses rising from 25 ps + delay into each of cycles (of 2 ns)."""
    v = np.zeros_like(t)
    for cycle in cycles:
        start = 2 * NS * cycle + 25 * PS + delay - edge / 2
        v += 1.2 * (np.clip((t - start) / edge, 0, 1) - np.clip((t - start - width) / edge, 0, 1))
    return v


def test_early_pulses_counts_only_pulses_before_the_neighbour_clock():
    t, own, neighbour = slice_clocks()
    pulse = pulse_train(t, EARLY, 200 * PS) + pulse_train(t, LATE, 600 * PS)
    assert measure.pulse_count(t, pulse, 0.6, 0, t[-1]) == 8
    assert measure.early_pulses(t, pulse, own, neighbour, 0.6, 0, t[-1]) == 3
    # with the clocks swapped the late pulses would be the early ones
    assert measure.early_pulses(t, pulse, neighbour, own, 0.6, 0, t[-1]) == 5


def test_early_pulses_none_when_every_pulse_is_late():
    t, own, neighbour = slice_clocks()
    pulse = pulse_train(t, LATE, 600 * PS)
    assert measure.early_pulses(t, pulse, own, neighbour, 0.6, 0, t[-1]) == 0


def test_early_pulses_window_is_half_open():
    t, own, neighbour = slice_clocks()
    pulse = pulse_train(t, EARLY, 200 * PS) + pulse_train(t, LATE, 600 * PS)
    edge = measure.crossings(t, pulse, 0.6, 1)[0]
    assert measure.early_pulses(t, pulse, own, neighbour, 0.6, 0, edge) == 0
    assert measure.early_pulses(t, pulse, own, neighbour, 0.6, edge, t[-1]) == 3


def test_early_pulses_before_the_first_own_clock_edge_fails():
    t, own, neighbour = slice_clocks()
    pulse = pulse_train(t, [0], -15 * PS) + pulse_train(t, EARLY, 200 * PS)
    with pytest.raises(ValueError):
        measure.early_pulses(t, pulse, own, neighbour, 0.6, 0, t[-1])
    assert measure.early_pulses(t, pulse, own, neighbour, 0.6, 1 * NS, t[-1]) == 3


def test_early_pulses_rejects_garbled_input():
    t, own, neighbour = slice_clocks()
    pulse = pulse_train(t, EARLY, 200 * PS)
    broken = neighbour.copy()
    broken[500] = np.nan
    with pytest.raises(ValueError):
        measure.early_pulses(t, pulse[:-1], own, neighbour, 0.6, 0, t[-1])
    with pytest.raises(ValueError):
        measure.early_pulses(t, pulse, own[:-1], neighbour, 0.6, 0, t[-1])
    with pytest.raises(ValueError):
        measure.early_pulses(t, pulse, own, broken, 0.6, 0, t[-1])
    with pytest.raises(ValueError):
        measure.early_pulses(t, pulse, own, neighbour, 0.6, 0, t[-1] + 1 * NS)
    with pytest.raises(ValueError):
        measure.early_pulses(t, pulse, own, neighbour, 0.6, 5 * NS, 5 * NS)
    with pytest.raises(ValueError):
        measure.early_pulses([], [], [], [], 0.6, 0, 1 * NS)


@pytest.mark.parametrize("stuck", ["own", "neighbour"])
@pytest.mark.parametrize("level", [0.0, 1.2])
def test_early_pulses_with_a_stuck_clock_fails(stuck, level):
    t, own, neighbour = slice_clocks()
    clocks = {"own": own, "neighbour": neighbour, stuck: np.full_like(t, level)}
    pulse = np.zeros_like(t)
    with pytest.raises(ValueError):
        measure.early_pulses(t, pulse, clocks["own"], clocks["neighbour"], 0.6, 0, t[-1])


# BIT DECISIONS

def test_sample_levels_on_ramp():
    t = np.array([0, 2]) * NS
    levels = measure.sample_levels(t, [0.0, 1.2], np.array([0.5, 1.25]) * NS)
    assert np.allclose(levels, [0.3, 0.75])
    with pytest.raises(ValueError):
        measure.sample_levels(t, [0.0, 1.2], [3 * NS])


def test_digitise_threshold_and_band():
    t = np.arange(7) * NS
    v = [1.2, 0.0, 0.75, 0.45, 0.62, 0.58, 0.71]
    bits = measure.digitise(t, v, t, 1.2)
    assert bits.tolist() == [1, 0, 1, 0, UNDECIDED, UNDECIDED, UNDECIDED]
    bits = measure.digitise(t, v, t, 1.2, band=0.05)
    assert bits.tolist() == [1, 0, 1, 0, UNDECIDED, UNDECIDED, 1]


def test_digitise_rejects_bad_input():
    t = np.arange(2) * NS
    with pytest.raises(ValueError):
        measure.digitise(t, [0.1, np.nan], t, 1.2)
    with pytest.raises(ValueError):
        measure.digitise(t, [0.1, 1.1], t, 1.2, band=0)
    with pytest.raises(ValueError):
        measure.digitise(t, [0.1, 1.1], [2 * NS], 1.2)


def test_words_to_bits_keeps_time_order():
    first = [1, 1, 0, 0, 0, 0, 0, 0, 0, 0]
    second = [0, 0, 0, 0, 0, 0, 0, 0, 1, UNDECIDED]
    bits = measure.words_to_bits([first, second])
    assert bits.tolist() == first + second


@pytest.mark.parametrize("words", [[[0] * 9], [[0] * 10 + [1]], [0] * 10, [[2] + [0] * 9]])
def test_words_to_bits_rejects_garbled(words):
    with pytest.raises(ValueError):
        measure.words_to_bits(words)


# BIT ERRORS

def test_prbs7_generator_period():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64


@pytest.mark.parametrize("latency", [0, 13, 40])
def test_compare_finds_latency(latency):
    sent = prbs7(5 * 127)
    result = measure.compare_prbs(sent[latency:latency + 500], sent, 40)
    assert result == (0, 500, latency, False)
    assert result.error_free


def test_compare_finds_late_stream_in_whole_sequence():
    sent = prbs7(5 * 127)
    received = sent[300:]
    result = measure.compare_prbs(received, sent, sent.size - received.size + 40)
    assert (result.errors, result.compared, result.ambiguous) == (0, received.size - 40, False)
    assert result.latency == 300 % 127


def test_compare_counts_injected_errors_at_both_ends():
    sent = prbs7(5 * 127)
    received = sent[13:513].copy()
    received[[0, 499]] ^= 1
    result = measure.compare_prbs(received, sent, 40)
    assert (result.errors, result.latency, result.ambiguous) == (2, 13, False)


def test_compare_start_skips_early_bits():
    sent = prbs7(5 * 127)
    received = sent[13:513].copy()
    received[100] ^= 1
    result = measure.compare_prbs(received, sent, 40, start=200)
    assert (result.errors, result.compared, result.latency) == (0, 300, 13)


def test_compare_counts_undecided_as_errors():
    sent = prbs7(5 * 127)
    received = sent[13:513].copy()
    received[[300, 400]] = UNDECIDED
    assert measure.compare_prbs(received, sent, 40).errors == 2


def test_compare_inverted_stream_is_all_wrong():
    sent = prbs7(5 * 127)
    result = measure.compare_prbs(1 - sent[13:513], sent, 40)
    assert result.errors == result.compared == 500
    assert (result.latency, result.ambiguous) == (13, False)


def test_compare_dead_lane_is_ambiguous():
    sent = prbs7(5 * 127)
    result = measure.compare_prbs(np.zeros(500, dtype=int), sent, 40)
    assert result.ambiguous
    assert result.errors == result.compared
    assert not result.error_free


def test_compare_clock_pattern_is_ambiguous():
    sent = np.tile([1] * 5 + [0] * 5, 64)
    result = measure.compare_prbs(sent[13:513], sent, 40)
    assert result.ambiguous
    assert result.errors == result.compared


def test_compare_rejects_short_or_garbled_streams():
    sent = prbs7(5 * 127)
    with pytest.raises(ValueError):
        measure.compare_prbs(sent[13:133], sent, 40)
    with pytest.raises(ValueError):
        measure.compare_prbs(sent[13:513], sent[:160], 40)
    with pytest.raises(ValueError):
        measure.compare_prbs(sent[13:513], np.where(sent == 1, 2, 0), 40)
    with pytest.raises(ValueError):
        measure.compare_prbs(sent[13:513] + 3, sent, 40)


# PHASE HOLD

WORD = 4e-9


def drifting_then_held(drift_words, drift_step=25e-12, words=40):
    """Clock edges that drift drift_step a word, then hold with a 10 ps alternation."""
    errors = np.concatenate((drift_step * np.arange(drift_words), drift_step * drift_words
                             + 10e-12 * (np.arange(words - drift_words) % 2)))
    return 3e-9 + WORD * np.arange(words) + errors


def test_phase_errors_of_an_ideal_clock_are_zero():
    edges = 1e-9 + WORD * np.arange(10)
    assert np.allclose(measure.phase_errors(edges, WORD), 0.0, atol=1e-18)


def test_phase_errors_of_a_fast_clock_fall():
    edges = WORD * 0.99 * np.arange(10)
    errors = measure.phase_errors(edges, WORD)
    assert errors[-1] == pytest.approx(-9 * 0.01 * WORD)


def test_phase_hold_after_drift():
    errors = measure.phase_errors(drifting_then_held(12), WORD)
    # from the last drifting word (275 ps) a window reaches 310 ps at most, under 60 ps of span
    assert measure.phase_hold_start(errors, 16, 60e-12) == 11
    assert measure.phase_hold_start(-errors, 16, 60e-12) == 11


def test_phase_hold_later_drift_moves_the_start():
    early = measure.phase_hold_start(measure.phase_errors(drifting_then_held(12), WORD), 16, 60e-12)
    late = measure.phase_hold_start(measure.phase_errors(drifting_then_held(20), WORD), 16, 60e-12)
    assert late - early == 8


def test_phase_never_held():
    edges = WORD * 1.0067 * np.arange(60)
    assert measure.phase_hold_start(measure.phase_errors(edges, WORD), 16, 60e-12) is None
    assert measure.phase_hold_start(np.zeros(5), 16, 60e-12) is None


def test_phase_hold_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.phase_errors([1e-9, 1e-9, 2e-9], WORD)
    with pytest.raises(ValueError):
        measure.phase_errors([1e-9, 2e-9], 0.0)
    with pytest.raises(ValueError):
        measure.phase_hold_start([0.0, np.nan, 0.0], 2, 1e-12)
    with pytest.raises(ValueError):
        measure.phase_hold_start(np.zeros(20), 1, 1e-12)


# EYE AND ENERGY

UI = 400 * PS


def isi_signal(bits):
    # Level at each UI centre is 0.1 V for the bit plus 0.02 V from the bit before.
    signed = 2 * bits - 1
    centres = 0.1 * signed[1:] + 0.02 * signed[:-1]
    t_centres = (np.arange(1, bits.size) + 0.5) * UI
    t = np.arange(t_centres[0], t_centres[-1], 1 * PS)
    return t, np.interp(t, t_centres, centres)


def test_eye_best_phase_in_either_order():
    bits = prbs7(200)
    t, v = isi_signal(bits)
    for phases in ([UI / 4, UI / 2], [UI / 2, UI / 4]):
        eye, phase = measure.eye_height(t, v, UI, 0, bits[2:190], 2, phases)
        assert eye == pytest.approx(0.16)
        assert phase == pytest.approx(UI / 2)
    eye, _ = measure.eye_height(t, v, UI, 0, bits[2:190], 2, [UI / 4])
    assert eye == pytest.approx(0.06)


def test_eye_closed_is_negative():
    bits = prbs7(200)
    t, v = isi_signal(bits)
    eye, _ = measure.eye_height(t, v, UI, 0, bits[2:190], 2, [0])
    assert eye == pytest.approx(-0.04)
    eye, _ = measure.eye_height(t, v, UI, 0, bits[3:190], 2, [UI / 2])
    assert eye < 0


def test_eye_rejects_bad_window():
    bits = prbs7(200)
    t, v = isi_signal(bits)
    with pytest.raises(ValueError):
        measure.eye_height(t, v, UI, 0, np.ones(50, dtype=int), 2, [UI / 2])
    with pytest.raises(ValueError):
        measure.eye_height(t, v, UI, 0, bits[2:], 2, [UI / 2])


def test_eye_width_at_known_levels():
    # The inner eye is 0.16 V at the centre. It falls by 0.32 V a UI after it and by 0.4 V a UI before it, where
    # the bit before also changed, so it stays above 0.08 V for 0.45 UI and above zero for 0.9 UI.
    bits = prbs7(200)
    t, v = isi_signal(bits)
    phases = np.arange(40) * UI / 40
    width = measure.eye_width(t, v, UI, 0, bits[2:190], 2, phases, level=0.08)
    assert width == pytest.approx(0.45 * UI, abs=UI / 40)
    assert measure.eye_width(t, v, UI, 0, bits[2:190], 2, phases) == pytest.approx(0.9 * UI, abs=UI / 40)
    assert measure.eye_width(t, v, UI, 0, bits[2:190], 2, phases, level=0.2) == 0.0


def test_eye_width_stops_at_the_grid_ends():
    bits = prbs7(200)
    t, v = isi_signal(bits)
    from_centre = UI / 2 + np.arange(40) * UI / 40
    width = measure.eye_width(t, v, UI, 0, bits[2:190], 2, from_centre, level=0.08)
    assert width == pytest.approx(0.25 * UI, abs=UI / 40)


def test_eye_width_rejects_uneven_phases():
    bits = prbs7(200)
    t, v = isi_signal(bits)
    with pytest.raises(ValueError):
        measure.eye_width(t, v, UI, 0, bits[2:190], 2, [0, UI / 4, UI / 2, UI])
    with pytest.raises(ValueError):
        measure.eye_width(t, v, UI, 0, bits[2:190], 2, np.arange(20) * UI / 40)
    with pytest.raises(ValueError):
        measure.eye_width(t, v, UI, 0, bits[2:190], 2, [UI / 2])


def test_energy_of_constant_current():
    t = np.arange(11) * NS
    current = np.full(11, -2e-3)
    energy = measure.energy_per_bit(t, current, 1.2, 2.5 * NS, 7.5 * NS, 10)
    assert energy == pytest.approx(1.2e-12)
    assert measure.energy_per_bit(t, -current, 1.2, 2.5 * NS, 7.5 * NS, 10) == pytest.approx(-1.2e-12)


def test_energy_of_ramp_between_samples():
    t = np.arange(11) * NS
    current = -(1e-3 + 1e-3 * t / (10 * NS))
    energy = measure.energy_per_bit(t, current, 1.2, 2.5 * NS, 7.5 * NS, 10)
    assert energy == pytest.approx(0.9e-12)


def test_energy_rejects_bad_window():
    t = np.arange(11) * NS
    current = np.full(11, -2e-3)
    with pytest.raises(ValueError):
        measure.energy_per_bit(t, current, 1.2, -1 * NS, 5 * NS, 10)
    with pytest.raises(ValueError):
        measure.energy_per_bit(t, current, 1.2, 2 * NS, 5 * NS, 0)


# PHASE STEP PER VOTE

def synthetic_votes(latency=1.2e-9, drift=-5e-12, up_step=8e-12, dn_step=9e-12, words=40, seed=3):
    """Word clock edges of a loop whose pulses step the clock latency after they rise, pulses at random times."""
    rng = np.random.default_rng(seed)
    period = 4e-9
    ups = np.sort(rng.uniform(0, words * period, 3 * words))
    dns = np.sort(rng.uniform(0, words * period, 3 * words))
    edges = [1e-9]
    for _ in range(1, words):
        following = edges[-1] + period
        for _ in range(5):
            low, high = edges[-1] - latency, following - latency
            moved = drift - up_step * np.count_nonzero((ups >= low) & (ups < high))
            moved += dn_step * np.count_nonzero((dns >= low) & (dns < high))
            following = edges[-1] + period + moved
        edges.append(following)
    return np.array(edges), period, ups, dns


def test_vote_response_finds_steps_latency_and_drift():
    edges, period, ups, dns = synthetic_votes()
    found = measure.vote_response(edges, period, ups, dns, np.arange(0, 31) * 0.1e-9)
    assert found.latency == pytest.approx(1.2e-9, abs=0.15e-9)
    assert found.up_step == pytest.approx(8e-12, rel=0.1)
    assert found.dn_step == pytest.approx(9e-12, rel=0.1)
    assert found.drift == pytest.approx(-5e-12, abs=1.5e-12)
    assert found.residual < 2e-12


def test_vote_response_without_dn_pulses_fails():
    edges, period, ups, _ = synthetic_votes()
    with pytest.raises(ValueError):
        measure.vote_response(edges, period, ups, [], [1e-9])
