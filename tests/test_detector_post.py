import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import detector_post  # noqa: E402

VDD = 1.2
PERIOD = 2e-9
FIRST = 1e-9
CYCLES = 5
STEP = 5e-12
EDGE = 20e-12
SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "detector_post.py"


def square(time, intervals):
    """Trapezoids that cross VDD/2 exactly at each start and end."""
    value = np.zeros_like(time)
    for start, end in intervals:
        value = np.maximum(value, np.interp(time, [start - EDGE / 2, start + EDGE / 2, end - EDGE / 2, end + EDGE / 2],
                                            [0, VDD, VDD, 0], left=0, right=0))
    return value


def cycle(k, start, end):
    base = FIRST + k * PERIOD
    return base + start, base + end


def waves(up=(), dn=(), amplitudes=(0.2, 0.2, 0.02, 0.02, 0.2), edge_inputs=None):
    time = np.arange(0, FIRST + CYCLES * PERIOD + 0.5e-9, STEP)
    input_level = np.zeros_like(time)
    for k, amplitude in enumerate(amplitudes):
        start, end = cycle(k, -0.6e-9, 1.4e-9)
        input_level[(time >= start) & (time < end)] = amplitude

    # A transition through the given value at the edge clock, 0.2 ns into the cycle
    for k, value in (edge_inputs or {}).items():
        start, end = cycle(k, 0.1e-9, 0.3e-9)
        span = (time >= start) & (time < end)
        amplitude = amplitudes[k]
        input_level[span] = amplitude + (time[span] - start) / (end - start) * 2 * (value - amplitude)
    return {
        "time": time,
        "supply": np.full_like(time, VDD),
        "clock_data": square(time, [cycle(k, 0, 1e-9) for k in range(CYCLES)]),
        "clock_edge": square(time, [cycle(k, 0.2e-9, 1.2e-9) for k in range(CYCLES)]),
        "input": input_level,
        "up": square(time, [cycle(*pulse) for pulse in up]),
        "dn": square(time, [cycle(*pulse) for pulse in dn]),
        "data_valid": square(time, [cycle(k, 0.25e-9, 1.3e-9) for k in range(CYCLES)]),
        "edge_valid": square(time, [cycle(k, 0.4e-9, 1.5e-9) for k in range(CYCLES)]),
        "next_valid": square(time, [cycle(k, 0.65e-9, 1.7e-9) for k in range(CYCLES)]),
    }


def hold_waves(up=(), dn=(), resolved=False):
    time = np.arange(0, FIRST + 4 * PERIOD, STEP)
    low = [cycle(k, 0.15e-9, 1.1e-9) for k in range(4)]
    high = [(time[0] - 1e-9, low[0][0])] + [(end, start) for (_, end), (start, _) in zip(low, low[1:])] + [(low[-1][1], time[-1] + 1e-9)]
    return {
        "time": time,
        "supply": np.full_like(time, VDD),
        "clock_data": square(time, [cycle(k, 0, 1e-9) for k in range(4)]),
        "up": square(time, [cycle(*pulse) for pulse in up]),
        "dn": square(time, [cycle(*pulse) for pulse in dn]),
        "held": square(time, high + low if resolved else high),
        "held_b": square(time, high),
    }


def write(path, table, columns=detector_post.COLUMNS):
    names = ["time", *columns]
    rows = np.column_stack([table[name] for name in names])
    with open(path, "w") as file:
        file.write(" ".join(names) + "\n")
        np.savetxt(file, rows, fmt="%.9e")
    return path


def write_holds(folder, tables=None):
    for name, table in zip(detector_post.HOLD_FILES, tables or [hold_waves()] * 3):
        write(folder / name, table, detector_post.HOLD_COLUMNS)


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


# KNOWN ANSWERS

def test_clean_votes():
    figures = detector_post.measure(waves(
        up=[(0, 0.75e-9, 1.1e-9), (2, 0.85e-9, 1.1e-9)],
        dn=[(1, 0.8e-9, 1.1e-9), (3, 0.8e-9, 1.1e-9)]))
    assert figures["glitches"] == 0
    assert figures["both_ui"] == 0
    assert figures["clk_to_updn_ps"] == pytest.approx(650, abs=1)
    assert figures["updn_width_20mv_ps"] == pytest.approx(250, abs=1)
    assert figures["updn_width_full_ps"] == pytest.approx(300, abs=1)
    assert figures["updn_width_200mv_ps"] == pytest.approx(300, abs=1)
    assert (figures["up_pulses"], figures["dn_pulses"]) == (2, 2)


def test_worst_in_either_order():
    first = detector_post.measure(waves(
        up=[(0, 0.7e-9, 1.1e-9), (2, 0.9e-9, 1.2e-9)],
        dn=[(1, 0.8e-9, 1.15e-9), (3, 0.7e-9, 1.2e-9)]))
    second = detector_post.measure(waves(
        up=[(0, 0.8e-9, 1.15e-9), (2, 0.7e-9, 1.2e-9)],
        dn=[(1, 0.7e-9, 1.1e-9), (3, 0.9e-9, 1.2e-9)]))
    for figures in (first, second):
        assert figures["clk_to_updn_ps"] == pytest.approx(700, abs=1)
        assert figures["updn_width_20mv_ps"] == pytest.approx(300, abs=1)
        assert figures["updn_width_full_ps"] == pytest.approx(350, abs=1)


def test_edge_input_beside_each_small_case():
    late_first = detector_post.measure(waves(
        up=[(0, 0.75e-9, 1.1e-9), (2, 0.9e-9, 1.2e-9)],
        dn=[(1, 0.8e-9, 1.1e-9), (3, 0.8e-9, 1.1e-9)],
        edge_inputs={2: 0.0003, 3: -0.004}))
    late_second = detector_post.measure(waves(
        up=[(0, 0.75e-9, 1.1e-9), (2, 0.8e-9, 1.1e-9)],
        dn=[(1, 0.8e-9, 1.1e-9), (3, 0.9e-9, 1.2e-9)],
        edge_inputs={2: 0.006, 3: -0.0003}))
    assert late_first["clk_to_updn_ps"] == pytest.approx(700, abs=1)
    assert late_first["worst_edge_input_mv"] == pytest.approx(0.3, abs=0.05)
    assert late_first["delay_20mv_0_ps"] == pytest.approx(700, abs=1)
    assert late_first["edge_input_20mv_0_mv"] == pytest.approx(0.3, abs=0.05)
    assert late_first["edge_input_20mv_1_mv"] == pytest.approx(-4.0, abs=0.05)
    assert late_second["worst_edge_input_mv"] == pytest.approx(-0.3, abs=0.05)
    assert late_second["edge_input_20mv_0_mv"] == pytest.approx(6.0, abs=0.05)
    assert late_second["delay_20mv_1_ps"] == pytest.approx(700, abs=1)


def test_pulses_outside_the_window():
    figures = detector_post.measure(waves(
        up=[(0, 0.75e-9, 1.1e-9), (2, 0.85e-9, 1.1e-9), (4, 0.6e-9, 1.0e-9)],
        dn=[(1, 0.8e-9, 1.35e-9), (3, 0.8e-9, 1.1e-9), (3, 1.5e-9, 1.6e-9)]))
    assert figures["glitches"] == 3


def test_both_in_one_unit_interval():
    figures = detector_post.measure(waves(
        up=[(0, 0.85e-9, 1.1e-9), (2, 0.85e-9, 1.1e-9)],
        dn=[(0, 0.9e-9, 1.15e-9), (3, 0.8e-9, 1.1e-9)]))
    assert figures["both_ui"] == 1
    assert figures["glitches"] == 0


def test_held_sampler_votes_nothing():
    assert detector_post.false_votes(hold_waves()) == 0


def test_every_pulse_with_a_held_sampler_is_false():
    assert detector_post.false_votes(hold_waves(up=[(1, 0.8e-9, 1.1e-9)], dn=[(1, 0.8e-9, 1.1e-9), (3, 0.7e-9, 1.0e-9)])) == 3


# INPUTS THAT MUST FAIL

def test_file_round_trip(tmp_path):
    write(tmp_path / "detector.txt", waves(up=[(0, 0.75e-9, 1.1e-9), (2, 0.85e-9, 1.1e-9)], dn=[(3, 0.8e-9, 1.1e-9)]))
    write_holds(tmp_path)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "clk_to_updn_ps = 650" in done.stdout
    assert "glitches = 0" in done.stdout
    assert "false_votes = 0" in done.stdout


def test_false_votes_count_as_glitches(tmp_path):
    write(tmp_path / "detector.txt", waves(up=[(0, 0.75e-9, 1.1e-9), (2, 0.85e-9, 1.1e-9)],
                                           dn=[(3, 0.8e-9, 1.1e-9), (3, 1.5e-9, 1.6e-9)]))
    write_holds(tmp_path, [hold_waves(up=[(0, 0.8e-9, 1.1e-9)], dn=[(0, 0.8e-9, 1.1e-9)]),
                           hold_waves(), hold_waves(dn=[(2, 0.8e-9, 1.1e-9)])])
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "false_votes = 3" in done.stdout
    assert "glitches = 4" in done.stdout


def test_missing_hold_file(tmp_path):
    write(tmp_path / "detector.txt", waves(up=[(0, 0.75e-9, 1.1e-9), (2, 0.85e-9, 1.1e-9)], dn=[(3, 0.8e-9, 1.1e-9)]))
    write_holds(tmp_path)
    (tmp_path / detector_post.HOLD_FILES[1]).unlink()
    assert run(tmp_path).returncode != 0


def test_held_sampler_that_resolves():
    with pytest.raises(detector_post.MeasureError):
        detector_post.false_votes(hold_waves(resolved=True))


# A tie opened late in the third cycle, as in a scratch run of the extracted slice at tt: both ports are low
# together for 0.5 ns before held rises to the supply, so a rule on the common low time alone would pass it.
def test_held_sampler_that_resolves_late():
    waves = hold_waves()
    time = waves["time"]
    waves["held"] = square(time, [(time[0] - 1e-9, cycle(2, 0.15e-9, 0)[0]), (cycle(2, 0.65e-9, 0)[0], time[-1] + 1e-9)])
    common = (waves["held"] < VDD / 2) & (waves["held_b"] < VDD / 2)
    assert np.sum(np.diff(time, append=time[-1])[common]) > 400e-12
    with pytest.raises(detector_post.MeasureError, match="resolved"):
        detector_post.false_votes(waves)


# A held edge sampler at ss_cold on the extracted slice: its first inverters switch at the balance point, so both
# ports stay above 0.85 V and never fall, and the run must still be accepted.
def test_held_ports_that_stay_high():
    waves = hold_waves()
    waves["held"] = np.full_like(waves["time"], 0.97)
    waves["held_b"] = np.full_like(waves["time"], 0.85)
    assert detector_post.false_votes(waves) == 0


def test_missing_file(tmp_path):
    assert run(tmp_path).returncode != 0


def test_garbled_file(tmp_path):
    path = write(tmp_path / "detector.txt", waves(up=[(0, 0.75e-9, 1.1e-9)], dn=[(2, 0.8e-9, 1.1e-9)]))
    lines = path.read_text().split("\n")
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    assert run(tmp_path).returncode != 0


def test_missing_column(tmp_path):
    path = write(tmp_path / "detector.txt", waves(up=[(0, 0.75e-9, 1.1e-9)], dn=[(2, 0.8e-9, 1.1e-9)]))
    path.write_text(path.read_text().replace("next_valid", "other", 1))
    assert run(tmp_path).returncode != 0


def test_input_cases_of_other_amplitudes():
    pulses = dict(up=[(0, 0.75e-9, 1.1e-9), (2, 0.85e-9, 1.1e-9)], dn=[(1, 0.8e-9, 1.1e-9), (3, 0.8e-9, 1.1e-9)])
    for amplitudes in ((0.2, 0.2, 0.04, 0.04, 0.2), (0.1, 0.1, 0.02, 0.02, 0.1)):
        with pytest.raises(detector_post.MeasureError):
            detector_post.measure(waves(amplitudes=amplitudes, **pulses))


def test_no_vote_at_small_input(tmp_path):
    write(tmp_path / "detector.txt", waves(up=[(0, 0.75e-9, 1.1e-9)], dn=[(1, 0.8e-9, 1.1e-9)]))
    assert run(tmp_path).returncode != 0


def test_pulse_cut_inside_an_open_window():
    table = waves(up=[(0, 0.75e-9, 1.1e-9), (2, 0.85e-9, 1.1e-9)], dn=[(3, 0.8e-9, 1.1e-9)])
    table["up"][-3:] = VDD
    for name in ("data_valid", "edge_valid", "next_valid"):
        table[name][-60:] = VDD
    with pytest.raises(detector_post.MeasureError):
        detector_post.measure(table)


def test_pulse_that_outlives_its_window_at_the_end_is_a_glitch():
    table = waves(up=[(0, 0.75e-9, 1.1e-9), (2, 0.85e-9, 1.1e-9)], dn=[(3, 0.8e-9, 1.1e-9)])
    start = cycle(4, 0.8e-9, 0)[0]
    table["dn"][table["time"] >= start] = VDD
    figures = detector_post.measure(table)
    assert figures["glitches"] == 1
    assert figures["updn_width_20mv_ps"] == pytest.approx(250, abs=1)
