#!/usr/bin/env python3
import contextlib
import io
import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import lane, measure, ngspice, stimulus  # noqa: E402
from benches.ngspice import BenchError  # noqa: E402
from model.fit import FitError  # noqa: E402
from model.ring import FINE_TOP  # noqa: E402

UI_PS = 400
PHASE_STEP_PS = 25
EDGE_LAG_PS = UI_PS // 2        # edge samplers sample one ring phase after the data samplers
# The data samplers cover the half UI from -50 ps, around where the votes balance at tt (61 ps in the first scan,
# whose ring ran fast), and the edge samplers cover the other half from the same runs.
DATA_PHASES_PS = list(range(-50, UI_PS // 2 - 50, PHASE_STEP_PS))
JOBS = 4                        # lane transients at once, MARGIN_JOBS overrides
LATENCY_SEARCH_BITS = 40        # as the lane bench
POINTS_FILE = "margin_points.json"
# The lane's own ring at the handed codes ran 0.106 % fast at tt, which moved the samplers 61 ps over the compared
# bits of an open-loop run, so a short run measures it first and the fine code is trimmed for the scan.
PROBE_BITS = 60


# SCAN PLAN

def wrapped(phase, ui=UI_PS):
    """Phase moved by whole UI into [-ui / 2, ui / 2)."""
    return (np.asarray(phase, dtype=float) + ui / 2) % ui - ui / 2


def scan_runs(data_phases=DATA_PHASES_PS, ui=UI_PS, edge_lag=EDGE_LAG_PS):
    """One lane run per data sampler phase: the transmitter's delay and the phases of both samplers (ps).

    Delaying the data by d moves the samplers by -d against it, and a whole UI more only moves the latency."""
    runs = []
    for phase in data_phases:
        runs.append({"name": f"delay_{int((-phase) % ui):03d}ps", "delay_ps": int((-phase) % ui),
                     "data_phase_ps": float(wrapped(phase, ui)), "edge_phase_ps": float(wrapped(phase + edge_lag, ui))})
    return runs


def job_count(text):
    """Lane transients at once, a whole positive count."""
    try:
        jobs = int(str(text).strip())
    except ValueError:
        raise BenchError(f"MARGIN_JOBS must be a whole count of runs, not {text!r}") from None
    if jobs < 1:
        raise BenchError(f"MARGIN_JOBS must be at least 1, not {jobs}")
    return jobs


# ONE RUN

def sampler_points(vdd, time, vectors, bits, window_from):
    """Bit errors of the data and of the edge samplers, and the UP and DN pulses over each one's compared bits.

    Bits are compared from the first word after window_from (s) with the latency searched, as in the lane bench,
    but an alignment that does not stand clear counts every bit as an error instead of stopping the bench."""
    word_edges = measure.crossings(time, vectors["clk_word"], vdd / 2, +1)
    word_edges = word_edges[word_edges + lane.WORD_PERIOD < time[-1]]
    first = int(np.searchsorted(word_edges, window_from))
    if first >= word_edges.size:
        raise BenchError(f"no word clock edge after {window_from * 1e9:.1f} ns")
    sample_times = word_edges[first:] + lane.WORD_PERIOD / 2
    start = word_edges[first]

    points = {}
    for sampler in ("data", "edge"):
        columns = [measure.digitise(time, vectors[f"{sampler}{k}"], sample_times, vdd) for k in range(10)]
        received = measure.words_to_bits(np.column_stack(columns))
        result = measure.compare_prbs(received, bits, max_latency=len(bits) - len(received) + LATENCY_SEARCH_BITS)
        stop = start + result.compared * stimulus.UI
        up = sum(measure.pulse_count(time, vectors[f"up{k}"], vdd / 2, start, stop) for k in range(5))
        down = sum(measure.pulse_count(time, vectors[f"dn{k}"], vdd / 2, start, stop) for k in range(5))
        drift = clock_drift(word_edges, lane.WORD_PERIOD, start, stop)
        points[sampler] = {"errors": result.errors, "bits": result.compared, "latency": result.latency,
                           "ambiguous": result.ambiguous, "up": up, "dn": down, "window_start_s": start,
                           "window_stop_s": stop, "ring_error": drift[0], "drift_s": drift[1]}
    return points


def clock_drift(edges, period, start, stop):
    """Frequency error of the clock against period (s) and its phase drift (s, later positive) over [start, stop]."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.isfinite(edges).all() or np.any(np.diff(edges) <= 0):
        raise ValueError("clock edges must be a rising 1-D array of times")
    if not period > 0:
        raise ValueError("the period must be positive")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise ValueError(f"{inside.size} clock edges between {start:g} and {stop:g} s, at least 3 needed")
    cycles = inside.size - 1
    measured = (inside[-1] - inside[0]) / cycles
    return period / measured - 1, (inside[-1] - inside[0]) - cycles * period


def trimmed_code(code, ring_error, fine_lsb):
    """The code whose fine part takes out ring_error (a fraction, fast positive) in steps of fine_lsb (a fraction).

    Returns the code and the fine steps taken off. The coarse code is kept, so a trim past either end of the fine
    range fails."""
    if not (np.isfinite(ring_error) and np.isfinite(fine_lsb) and fine_lsb > 0):
        raise ValueError("the ring error must be a number and the fine LSB a positive number")
    steps = int(round(ring_error / fine_lsb))
    fine = code[1] - steps
    if not 0 <= fine <= FINE_TOP:
        raise BenchError(f"a trim of {steps} fine steps from {code[0]}/{code[1]} leaves the fine range")
    return (code[0], fine), steps


# SCAN FIGURES

def settling_phase(phases, net_votes):
    """Phase at which net votes (UP less DN) rise through zero, where the loop settles.

    UP advances the clock, so votes turn from DN to UP as the sampling phase grows past the loop's phase. A run of
    points at exactly zero between the two signs puts the crossing at their mean phase."""
    phases = np.asarray(phases, dtype=float)
    votes = np.asarray(net_votes, dtype=float)
    if phases.ndim != 1 or phases.shape != votes.shape or phases.size < 2:
        raise ValueError("phases and net votes must be 1-D arrays of one length, at least two points")
    if not (np.isfinite(phases).all() and np.isfinite(votes).all()):
        raise ValueError("a phase or a vote count is not a number")
    if np.any(np.diff(phases) <= 0):
        raise ValueError("phases must increase")

    signs = np.sign(votes)
    voting = np.flatnonzero(signs != 0)
    rising = []
    for low, high in zip(voting[:-1], voting[1:]):
        if signs[low] < 0 < signs[high]:
            if high == low + 1:
                share = -votes[low] / (votes[high] - votes[low])
                rising.append(phases[low] + share * (phases[high] - phases[low]))
            else:
                rising.append(float(phases[low + 1:high].mean()))
    if len(rising) != 1:
        raise ValueError(f"net votes rise through zero {len(rising)} times across the scan, once expected")
    return float(rising[0])


def margins(phases, errors, loop_phase, ui=UI_PS):
    """Distances from loop_phase to the nearest failing point on each side, and the error-free points between.

    The points must cover one UI on a uniform grid, taken as periodic. Returns early and late margins and the first
    and last error-free phase, those two None when the loop's phase itself fails."""
    phases = np.asarray(phases, dtype=float)
    errors = np.asarray(errors)
    if phases.ndim != 1 or phases.shape != errors.shape or phases.size < 2:
        raise ValueError("phases and error counts must be 1-D arrays of one length, at least two points")
    if not np.isfinite(phases).all() or not np.isfinite(loop_phase):
        raise ValueError("a phase is not a number")
    if errors.dtype.kind not in "iu" or np.any(errors < 0):
        raise ValueError("error counts must be whole numbers, none negative")
    step = ui / phases.size
    grid = np.sort(phases % ui)
    if np.any(np.abs(grid - grid[0] - step * np.arange(phases.size)) > step * 1e-6):
        raise ValueError(f"the {phases.size} points do not cover one UI of {ui:g} on a uniform grid")

    failing = phases[errors > 0]
    if not failing.size:
        raise ValueError("no point fails, so the scan bounds no margin")
    early = float(np.min((loop_phase - failing) % ui))
    late = float(np.min((failing - loop_phase) % ui))

    offsets = (phases - loop_phase + early) % ui - early
    free = offsets[(errors == 0) & (offsets > -early) & (offsets < late)]
    if not free.size:
        return early, late, None, None
    return early, late, float(loop_phase + free.min()), float(loop_phase + free.max())


def scan_figures(points):
    """The scan's figures from its points (JSON records, phases in ps)."""
    data = sorted((point for point in points if point["sampler"] == "data"), key=lambda point: point["phase_ps"])
    loop_phase = settling_phase([point["phase_ps"] for point in data],
                                [(point["up"] - point["dn"]) / point["bits"] for point in data])
    early, late, first, last = margins([point["phase_ps"] for point in points], [point["errors"] for point in points],
                                       loop_phase)
    if first is None:
        raise BenchError(f"the lane makes errors at the loop's own phase ({loop_phase:.1f} ps)")
    return {"loop_phase_ps": loop_phase, "error_free_from_ps": first, "error_free_to_ps": last,
            "margin_early_ps": early, "margin_late_ps": late}


# MODEL ESTIMATE

def model_levels(response, bits, x):
    """CTLE output less its mid level (V) for every bit of a repeating pattern, sampled x (s) after the bit's edge."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.isin(bits, (0, 1)).all():
        raise ValueError("the pattern must be a 1-D array of 0 and 1")
    values, main = response.cursor_values(x)
    symbols = 2 * bits - 1
    return sum(value * np.roll(symbols, k - main) for k, value in enumerate(values))


def model_error_share(response, bits, x):
    """Share of the pattern's bits that a noiseless sampler with no offset gets wrong at x (s); a tie is an error."""
    levels = model_levels(response, bits, x)
    return float(np.count_nonzero(levels * (2 * np.asarray(bits) - 1) <= 0) / len(bits))


def model_net_votes(response, bits, x, ui=stimulus.UI):
    """(UP - DN) per bit of the pattern with the data sampled at x (s) and the edges half a UI later, decided as
    the loop model decides them: on a change of data, UP when the edge sample equals the new bit."""
    data = model_levels(response, bits, x) > 0
    edge = model_levels(response, bits, x + ui / 2) > 0
    following = np.roll(data, -1)
    changed = data != following
    up = np.count_nonzero(changed & (edge == following))
    down = np.count_nonzero(changed & (edge != following))
    return (up - down) / len(bits)


# MAIN

def probe_ring_error(settings, folder, code):
    """Frequency error of the lane's own ring at code, open loop with data on the line, from its word clock."""
    bits = stimulus.prbs7(PROBE_BITS)
    ngspice.run(folder, "probe", lane.lane_deck(settings, code, bits, settings["common_mode"], cp_en=0))
    try:
        time, vectors = lane.lane_result(folder, "probe")
        edges = measure.crossings(time, vectors["clk_word"], settings["vdd"] / 2, +1)
        return clock_drift(edges, lane.WORD_PERIOD, lane.PROBE_FROM, time[-1])[0]
    except ValueError as error:
        raise BenchError(f"probe: {error}") from None


def scan(settings, folder, code, jobs):
    bits = stimulus.prbs7(lane.PRBS_BITS)
    plan = scan_runs()
    decks = [(run["name"], lane.lane_deck(settings, code, bits, settings["common_mode"], cp_en=0,
                                          data_delay=run["delay_ps"] * 1e-12), {}) for run in plan]
    ngspice.run_all(folder, decks, jobs=jobs)

    points = []
    for run in plan:
        try:
            time, vectors = lane.lane_result(folder, run["name"])
            found = sampler_points(settings["vdd"], time, vectors, bits, lane.DATA_START + lane.DATA_ARRIVAL)
        except ValueError as error:
            raise BenchError(f"{run['name']}: {error}") from None
        for sampler in ("data", "edge"):
            point = found[sampler]
            points.append({"phase_ps": run[f"{sampler}_phase_ps"], "sampler": sampler, "run": run["name"],
                           "delay_ps": run["delay_ps"], "clock_phase_ps": run["data_phase_ps"], **point})
    return points


def main():
    settings = lane.settings_for_run()
    jobs = job_count(os.environ.get("MARGIN_JOBS", JOBS))
    folder = Path(settings["SIGNOFF_DIR"])
    ngspice.spiceinit(folder)
    lane.check_transistors(settings["SIGNOFF_NETLIST"])

    # signoff sim shows the first 30 names that a bench prints, so the block and training figures are held back
    # and printed after the scan's.
    model_lines = io.StringIO()
    try:
        with contextlib.redirect_stdout(model_lines):
            _, trained, loop = lane.model_part(settings, folder)
        handed = (trained["code"][0] + settings["code_offset"], trained["code"][1])
        handed_error = probe_ring_error(settings, folder, handed)
        code, steps = trimmed_code(handed, handed_error, loop["fine_lsb_pct"] / 100)
        points = scan(settings, folder, code, jobs)
        record = {"corner": settings["SIGNOFF_CORNER"], "code": list(code), "handed_code": list(handed),
                  "points": points}
        (folder / POINTS_FILE).write_text(json.dumps(record, indent=1, default=float) + "\n")

        figures = {"lane_coarse": handed[0], "lane_fine": handed[1], "handed_ring_error_pct": handed_error * 100,
                   "trim_fine_steps": steps, "scan_coarse": code[0], "scan_fine": code[1]}
        figures["ring_error_pct"] = float(np.mean([point["ring_error"] for point in points])) * 100
        figures["ring_drift_ps"] = float(np.mean([point["drift_s"] for point in points])) * 1e12
        figures["window_ns"] = float(np.mean([point["window_stop_s"] - point["window_start_s"]
                                              for point in points])) * 1e9
        figures |= scan_figures(points)
        figures |= {"points": len(points), "error_free_points": sum(point["errors"] == 0 for point in points),
                    "least_bits": min(point["bits"] for point in points)}
        record["figures"] = figures
        (folder / POINTS_FILE).write_text(json.dumps(record, indent=1, default=float) + "\n")
        lane.print_figures(figures)
    finally:
        sys.stdout.write(model_lines.getvalue())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, FitError) as error:
        print(f"margin bench failed: {error}", file=sys.stderr)
        sys.exit(1)
