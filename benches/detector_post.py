import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("supply", "clock_data", "clock_edge", "input", "up", "dn", "data_valid", "edge_valid", "next_valid")
HOLD_COLUMNS = ("supply", "clock_data", "up", "dn", "held", "held_b")
HOLD_FILES = ("detector_hold_edge.txt", "detector_hold_data.txt", "detector_hold_next.txt")
UI_PER_CYCLE = 5
INPUT_LEAD = 0.125    # input read this many UI before the data clock, clear of kickback
SMALL_INPUT = 0.02    # differential amplitudes that the width figures are named after
LARGE_INPUT = 0.2
AMPLITUDE_TOLERANCE = 0.15
RESOLVED = 0.5        # held ports this far apart, as a fraction of the supply, count as a decision


class MeasureError(Exception):
    pass


# WAVEFORM FILE

def load(path, columns=COLUMNS):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if names[:1] != ["time"] or any(name not in names for name in columns):
        raise MeasureError(f"{path} has columns {names}, not time and {', '.join(columns)}")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[0] < 10 or rows.shape[1] != len(names):
        raise MeasureError(f"{path} holds no complete table")
    if not np.isfinite(rows).all() or np.any(np.diff(rows[:, 0]) <= 0):
        raise MeasureError(f"{path} holds a value that is not finite or a time that does not increase")
    return {name: rows[:, names.index(name)] for name in ("time", *columns)}


# EDGES AND INTERVALS

def crossings(time, signal, level, rising=True):
    above = signal > level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == rising]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def high_intervals(time, signal, level):
    """Intervals where the signal is above level; one still high at either end of the file is cut there."""
    starts = list(crossings(time, signal, level, True))
    ends = list(crossings(time, signal, level, False))
    if signal[0] > level:
        starts.insert(0, time[0])
    if signal[-1] > level:
        ends.append(time[-1])
    return list(zip(starts, ends))


def intersect(first, second):
    out = []
    for a_start, a_end in first:
        for b_start, b_end in second:
            start, end = max(a_start, b_start), min(a_end, b_end)
            if start < end:
                out.append((start, end))
    return out


# FIGURES

def inside(start, end, windows):
    """True if the pulse from start to end lies within one valid window."""
    return any(start >= w_start and end <= w_end for w_start, w_end in windows)


def measure(waves):
    time = waves["time"]
    level = float(np.mean(waves["supply"])) / 2
    data_edges = crossings(time, waves["clock_data"], level)
    edge_edges = crossings(time, waves["clock_edge"], level)
    if len(data_edges) < 2 or len(edge_edges) < 1:
        raise MeasureError("the data and edge clocks do not toggle")
    ui = float(np.median(np.diff(data_edges))) / UI_PER_CYCLE

    windows = high_intervals(time, waves["data_valid"], level)
    windows = intersect(windows, high_intervals(time, waves["edge_valid"], level))
    windows = intersect(windows, high_intervals(time, waves["next_valid"], level))

    pulses = [(name, start, end) for name in ("up", "dn") for start, end in high_intervals(time, waves[name], level)]
    glitches = sum(not inside(start, end, windows) for _, start, end in pulses)

    boundaries = np.arange(data_edges[0] - ui * np.ceil((data_edges[0] - time[0]) / ui), time[-1] + ui, ui)
    both_ui = 0
    for start, end in zip(boundaries[:-1], boundaries[1:]):
        high = {name for name, p_start, p_end in pulses if p_start < end and p_end > start}
        both_ui += high == {"up", "dn"}

    # amplitude class of each cycle, from the input just before its data clock
    amplitudes = np.abs(np.interp(data_edges - INPUT_LEAD * ui, time, waves["input"]))
    smallest, largest = amplitudes.min(), amplitudes.max()
    if largest < 3 * smallest:
        raise MeasureError(f"the input holds no small and large cases ({smallest * 1e3:.1f} to {largest * 1e3:.1f} mV)")
    for found, nominal in ((smallest, SMALL_INPUT), (largest, LARGE_INPUT)):
        if abs(found - nominal) > AMPLITUDE_TOLERANCE * nominal:
            raise MeasureError(f"an input case is {found * 1e3:.1f} mV where the figures expect {nominal * 1e3:.0f} mV")

    delays = {"small": [], "large": []}
    widths = {"small": [], "large": []}
    edge_inputs = []
    for name, start, end in pulses:
        if start <= time[0]:
            raise MeasureError(f"{name} pulse at {start * 1e9:.3f} ns is cut by the start of the run")
        if end >= time[-1]:
            # A pulse that has outlived its window is a glitch, already counted, and has no width to report.
            # One still inside an open window when the run ends can't be judged.
            if not inside(start, end, windows):
                continue
            raise MeasureError(f"{name} pulse at {start * 1e9:.3f} ns is cut by the end of the run")
        before = edge_edges[edge_edges < start]
        cycles = data_edges[data_edges < start]
        if not len(before) or not len(cycles):
            raise MeasureError(f"{name} pulse at {start * 1e9:.3f} ns comes before the first clock")
        amplitude = amplitudes[len(cycles) - 1]
        if amplitude < 1.5 * smallest:
            group = "small"
        elif amplitude > largest / 1.5:
            group = "large"
        else:
            continue
        delays[group].append(start - before[-1])
        widths[group].append(end - start)
        if group == "small":
            edge_inputs.append(float(np.interp(before[-1], time, waves["input"])))
    for group in ("small", "large"):
        if not widths[group]:
            raise MeasureError(f"no UP or DN pulse in the {group} input cases")

    # Each small case beside the edge sampler's input at its clock edge, so the worst reads with its distance from
    # balance
    worst = int(np.argmax(delays["small"]))
    cases = {}
    for k, (delay, edge_input) in enumerate(zip(delays["small"], edge_inputs)):
        cases[f"delay_20mv_{k}_ps"] = delay * 1e12
        cases[f"edge_input_20mv_{k}_mv"] = edge_input * 1e3

    return {
        "glitches": glitches,
        "both_ui": both_ui,
        "clk_to_updn_ps": max(delays["small"]) * 1e12,
        "worst_edge_input_mv": edge_inputs[worst] * 1e3,
        "updn_width_20mv_ps": min(widths["small"]) * 1e12,
        "updn_width_full_ps": min(widths["large"]) * 1e12,
        "updn_width_200mv_ps": min(widths["large"]) * 1e12,
        "up_pulses": sum(name == "up" for name, _, _ in pulses),
        "dn_pulses": sum(name == "dn" for name, _, _ in pulses),
        **cases,
    }


def false_votes(waves):
    """UP and DN pulses while one sampler is held at its balance point, where every pulse is false."""
    time = waves["time"]
    supply = float(np.mean(waves["supply"]))
    level = supply / 2
    data_edges = crossings(time, waves["clock_data"], level)
    period = float(np.median(np.diff(data_edges))) if len(data_edges) > 1 else 0.0
    if not any(start + period <= time[-1] for start in data_edges):
        raise MeasureError("the hold run holds no complete data clock cycle")

    # Judge the ports by their difference alone, at every sample. A held edge sampler's ports stay high at
    # ss_cold and fall together elsewhere, and a late decision can follow a long common low.
    apart = np.flatnonzero(np.abs(waves["held"] - waves["held_b"]) > RESOLVED * supply)
    if len(apart):
        raise MeasureError(f"the held sampler resolved at {time[apart[0]] * 1e9:.3f} ns")

    return sum(len(high_intervals(time, waves[name], level)) for name in ("up", "dn"))


def measure_folder(path):
    figures = measure(load(path))
    held = sum(false_votes(load(path.parent / name, HOLD_COLUMNS)) for name in HOLD_FILES)
    figures["false_votes"] = held
    figures["glitches"] += held
    return figures


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / "detector.txt"
    else:
        print("error: give the waveform file or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = measure_folder(path)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
