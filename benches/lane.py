#!/usr/bin/env python3
import json
import math
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blocks, measure, ngspice, stimulus, training  # noqa: E402
from benches.ngspice import BenchError  # noqa: E402
from model import figures as loop_figures  # noqa: E402
from model.fit import BlockFit, FitError  # noqa: E402
from model.pulse import PulseResponse, eye_error_pct  # noqa: E402
from model.ring import COARSE_TOP, COARSE_UNITS, FINE_TOP  # noqa: E402

UI = stimulus.UI
RING_TARGET_HZ = 500e6
WORD_PERIOD = 4e-9
# Bits sent: the comparison starts at DATA_ARRIVAL and leaves out the last 40 received bits (the latency search),
# so 194 bits give about 150 compared from word 3, and 130 still from word 5.
PRBS_BITS = 194
RING_START = 2.2e-9         # near where the loop settles against the data at tt; from 2 ns it pulled in 200 ps over five words
DATA_START = 1e-9
DATA_ARRIVAL = 14e-9        # words before this after DATA_START still hold the idle line (about 6 ns at tt)
# The print step also caps ngspice's internal step. 20 ps moved the ring period by 0.08 % against 5 ps,
# at 40 % of the run time.
TRAN_STEP = 20e-12
HOLD_WINDOW_WORDS = 16      # phase held when every window of this many words spans less than HOLD_SPAN
HOLD_SPAN = 100e-12          # a quarter UI: the limit cycle spans up to 61 ps of 16 words at tt, pull-in moves 40 ps a word
RESIDUAL_OF_HOLD = 1 / 3    # the handed codes' ring error must stay within this share of the hold range
PULL_IN_BAND_UI = 0.1       # as the model's pull-in count
VOTE_LATENCIES = np.arange(0, 41) * 0.1e-9  # searched from a pulse to the word clock edge that shows its step
# The model bench's runs and the lane's ring check are niced, so that the lanes' long transients keep their cores
# when every bench of a CI run shares the machine.
BACKGROUND_NICENESS = 10

CELLS = ["tatrec_term", "tatrec_bias", "tatrec_ctle", "tatrec_slice", "tatrec_cp", "tatrec_idac",
         "tatrec_ring", "tatrec_clkbuf", "tatrec_div2", "tatrec_retimer"]
UPPER_LEVELS = ["tatrec_afe.sp", "tatrec_detector.sp", "tatrec_clocking.sp", "tatrec_lane.sp"]
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "rhigh", "cap_cmim", "pnpmpa"}
COARSE_BITS, FINE_BITS = 7, 6
TRIM_BITS, TRIM_TOP = 6, 63
SAMPLERS = [f"{kind}{slice_index}" for slice_index in range(5) for kind in ("data", "edge")]
DATA_PHASES = [f"ph{2 * slice_index}" for slice_index in range(5)]    # slice k samples its data on ph(2k)

# IN-DECK RING PROBE
# Each deck draws its own mismatch in element order, so in a mismatch sample the block decks' ring is not the lane
# deck's, and the lane deck trims the codes on its own ring. A probe times five word periods from 10 ns, the ring
# settled after ring_en. After the first probe the codes move by whole coarse steps and then fine steps, after the
# second by fine steps only. At a nominal corner the probe runs once when asked, and the codes stay.
PROBE_FROM = 10e-9
PROBE_PERIODS = 5
PROBE_STOP = PROBE_FROM + (PROBE_PERIODS + 1.5) * WORD_PERIOD
PROBE_TRIMS = 2


# TRANSISTOR CHECK

def included_files(path):
    """The netlist files that the header of cells includes."""
    text = Path(path).read_text()
    files = [Path(name) for name in re.findall(r'(?m)^\.include\s+"?([^"\s]+)"?', text)]
    return text, files


def check_transistors(netlist_path):
    """Every leaf cell is defined, and cells and upper levels hold kit devices, instances and wire estimates only."""
    text, files = included_files(netlist_path)
    sources = [text] + [file.read_text() for file in files]
    sources += [(ROOT / "spice" / name).read_text() for name in UPPER_LEVELS]
    defined = set()
    for source in sources:
        defined |= {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", source)}
    absent = [cell for cell in CELLS if cell not in defined]
    if absent:
        raise BenchError("cells missing from the netlist: " + ", ".join(absent))
    for source in sources:
        joined = re.sub(r"\n\+", " ", source)
        for line in joined.split("\n"):
            words = line.split()
            if not words or words[0][0] in "*." or words[0].startswith("**"):
                continue
            first = words[0][0].lower()
            if first == "x":
                model = [word for word in words[1:] if "=" not in word][-1].lower()
                if model not in KIT_DEVICES and model not in defined:
                    raise BenchError(f"unknown subcircuit in a cell: {line.strip()[:80]}")
            elif first == "c" and words[0].lower().startswith("cw"):
                continue
            else:
                raise BenchError(f"not a kit device or a wire estimate: {line.strip()[:80]}")


# LANE DECK

def code_bits(prefix, code, width):
    return {f"{prefix}{bit}": (code >> bit) & 1 for bit in range(width)}


def trim_lines(sampler, code):
    """The twelve trim lines of one sampler at code -63 to +63, 1 for high: a positive code lowers the lines of its
    set bits on the mid side (cap), a negative one those on the mid_b side (cap_b)."""
    if abs(code) > TRIM_TOP:
        raise BenchError(f"trim code {code} of {sampler} is outside +-{TRIM_TOP}")
    used = [abs(code) >> bit & 1 for bit in range(TRIM_BITS)]
    lines = {f"{sampler}_cap{bit}": 1 - (code > 0) * used[bit] for bit in range(TRIM_BITS)}
    return lines | {f"{sampler}_cap{bit}_b": 1 - (code < 0) * used[bit] for bit in range(TRIM_BITS)}


def control_sources(vdd, code, boost, cp_en, parametric=False, ring_start=RING_START, trims=None):
    """Static control inputs behind 200 ohm, and ring_en released at ring_start (s). Parametric sources take the codes
    and the pump enable from the deck's parameters coarse, fine and cp_on, so that the control block can move them.
    The calibration zero is off, and each sampler's trim is at its code in trims (0 where not given)."""
    levels = code_bits("coarse", code[0], COARSE_BITS) | code_bits("fine", code[1], FINE_BITS)
    levels |= {"boost0": boost & 1, "boost1": boost >> 1 & 1, "cp_en": cp_en, "cal_zero": 0}
    for sampler in SAMPLERS:
        levels |= trim_lines(sampler, (trims or {}).get(sampler, 0))
    values = {name: f"{vdd * level:.4f}" for name, level in levels.items()}
    if parametric:
        for field, width in (("coarse", COARSE_BITS), ("fine", FINE_BITS)):
            values |= {f"{field}{bit}": f"{{vdd*bit({field},{1 << bit})}}" for bit in range(width)}
        values["cp_en"] = "{vdd*cp_on}"
    lines = []
    for name, value in values.items():
        lines.append(f"v{name} {name}_src 0 dc {value}")
        lines.append(f"r{name} {name}_src {name} 200")
    lines.append(f"vring_en ring_en_src 0 pwl(0 0 {ring_start:.4e} 0 {ring_start + 50e-12:.4e} {vdd:.4f})")
    lines.append("rring_en ring_en_src ring_en 200")
    return lines


def lane_instance():
    ports = ["rxp", "rxn"] + [f"coarse{bit}" for bit in range(COARSE_BITS)] + [f"fine{bit}" for bit in range(FINE_BITS)]
    ports += ["boost0", "boost1", "cp_en", "ring_en", "cal_zero"]
    for sampler in SAMPLERS:
        ports += list(trim_lines(sampler, 0))
    ports += [f"data{k}" for k in range(10)] + [f"edge{k}" for k in range(10)]
    ports += ["clk_word", "vdd", "0"]
    return "xlane " + " ".join(ports) + " tatrec_lane"


class RingProbe(NamedTuple):
    """The in-deck ring measurement: the fine LSB and the hold range either way as fractions of the frequency, and
    whether the codes are trimmed by the error."""
    fine_lsb: float
    hold_fast: float
    hold_slow: float
    trim: bool


def probe_control(vdd, code, probe):
    """Control lines that time the lane's own ring over PROBE_PERIODS word periods with the driver parked and the
    pump off, at the handed codes and, when trimmed, after each move of the codes. Each probe echoes its codes and
    error (a fraction, fast positive)."""
    count = PROBE_TRIMS + 1 if probe.trim else 1
    lines = [
        f"let coarse_code = {code[0]}",
        f"let fine_code = {code[1]}",
        f"let fine_lsb = {probe.fine_lsb:.6e}",
        f"let hold_fast = {probe.hold_fast:.6e}",
        f"let hold_slow = {probe.hold_slow:.6e}",
        "let probes = 0",
        "let trims = 0",
        "let error = 0",
        "let allowed = 0",
        "let shift = 0",
        "let coarse_steps = 0",
        "let first_edge = -1",
        "let last_edge = -1",
        f"dowhile probes < {count}",
        f"  tran {TRAN_STEP:.3e} {PROBE_STOP:.4e}",
        "  let first_edge = -1",
        "  let last_edge = -1",
        f"  meas tran first_edge when v(clk_word)={vdd / 2:.4f} rise=1 td={PROBE_FROM:.4e}",
        f"  meas tran last_edge when v(clk_word)={vdd / 2:.4f} rise={PROBE_PERIODS + 1} td={PROBE_FROM:.4e}",
        "  let probes = probes + 1",
        "  if first_edge < 0 | last_edge <= first_edge",
        '    echo "in_deck_probe: no word clock edges"',
        "    break",
        "  end",
        f"  let error = {PROBE_PERIODS * WORD_PERIOD:.4e}/(last_edge - first_edge) - 1",
        '  echo "in_deck_probe: coarse $&coarse_code fine $&fine_code error $&error"',
        f"  let allowed = hold_slow*{RESIDUAL_OF_HOLD:.6f}",
        "  if error > 0",
        f"    let allowed = hold_fast*{RESIDUAL_OF_HOLD:.6f}",
        "  end",
        f"  if abs(error) <= allowed | probes >= {count}",
        "    break",
        "  end",
        # the first move takes whole coarse steps, the later ones fine steps only
        "  let shift = nint(error/fine_lsb)",
        "  let coarse_steps = 0",
        "  if trims = 0",
        f"    let coarse_steps = nint(shift/{COARSE_UNITS})",
        "  end",
        "  let coarse_code = coarse_code - coarse_steps",
        f"  let fine_code = fine_code - shift + {COARSE_UNITS}*coarse_steps",
        "  if fine_code < 0",
        f"    let coarse_code = coarse_code + floor(fine_code/{COARSE_UNITS})",
        f"    let fine_code = fine_code - {COARSE_UNITS}*floor(fine_code/{COARSE_UNITS})",
        "  end",
        f"  if fine_code > {FINE_TOP}",
        f"    let coarse_code = coarse_code + ceil((fine_code - {FINE_TOP})/{COARSE_UNITS})",
        f"    let fine_code = fine_code - {COARSE_UNITS}*ceil((fine_code - {FINE_TOP})/{COARSE_UNITS})",
        "  end",
        f"  if coarse_code < 0 | coarse_code > {COARSE_TOP}",
        '    echo "in_deck_probe: coarse code out of range"',
        "    break",
        "  end",
        "  let trims = trims + 1",
        "  alterparam coarse = $&coarse_code",
        "  alterparam fine = $&fine_code",
        "  reset",
        "end",
    ]
    return lines


def lane_deck(settings, code, bits, common_mode, cp_en=1, data_delay=0.0, probe=None, ring_start=RING_START):
    """The whole transistor lane behind the channel and the bench driver, the supply's charge integrated, the
    transmitter's data delayed by data_delay (s). With a RingProbe the deck times its own ring first (probe_control)
    and runs the PRBS7 at the codes it ends with."""
    vdd = settings["vdd"]
    # With the extracted slices the lane's operating point did not converge from a common-mode line. The driver
    # is parked at the first bit, so no sampler holds a balanced input, and 10 Gohm from every node to ground lets
    # gmin stepping through. 1 Gohm ran the ring 0.13 % fast against the block decks' 1 Tohm, and 10 Gohm runs it
    # 0.013 % fast, while 100 Gohm failed in a mismatch sample (doc/notes/lane-ring-in-deck.md).
    body = [".option rshunt=1e10"]
    if probe:
        # the driver stays parked until tdata, which the probes leave past their end
        body += [f".param coarse={code[0]} fine={code[1]} cp_on=0 tdata=1",
                 ".func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}"]
        body += stimulus.driver_lines(bits, "tx_p", "tx_n", common_mode=common_mode, parked=True, delay="{tdata}")
    else:
        body += stimulus.driver_lines(bits, "tx_p", "tx_n", start=DATA_START + data_delay, common_mode=common_mode,
                                      parked=True)
    body += ["xchannel tx_p tx_n rxp rxn tatrec_channel"]
    body += control_sources(vdd, code, boost=3, cp_en=cp_en, parametric=bool(probe), ring_start=ring_start)
    body += [lane_instance()]
    saves = ["v(clk_word)"] + [f"v(data{k})" for k in range(10)] + [f"v(edge{k})" for k in range(10)]
    saves += [f"v(xlane.up{k})" for k in range(5)] + [f"v(xlane.dn{k})" for k in range(5)]
    saves += ["v(xlane.outp)", "v(xlane.outn)"] + [f"v(xlane.{phase})" for phase in DATA_PHASES]
    written = saves + ["charge"]
    stop = DATA_START + data_delay + len(bits) * UI + 4 * WORD_PERIOD
    includes = [f'.include "{settings["SIGNOFF_HEADER"]}"', f'.include "{settings["SIGNOFF_NETLIST"]}"']
    includes += [f'.include "{ROOT / "spice" / name}"' for name in [*UPPER_LEVELS, "tatrec_channel.sp"]]
    control = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(saves)} vsupply#branch",
    ]
    if probe:
        control += probe_control(vdd, code, probe)
        control += [f"alterparam tdata = {DATA_START + data_delay:.4e}", f"alterparam cp_on = {cp_en}", "reset"]
    control += [
        f"tran {TRAN_STEP:.3e} {stop:.4e}",
        # integrated on the simulator's own time points, so that switching spikes are not lost to the grid
        "let charge = integ(vsupply#branch)",
        f"linearize {' '.join(written)}",
        f"wrdata lane.txt {' '.join(written)}",
        ".endc",
    ]
    return "\n".join(["* lane, PRBS7 through channel", *includes, "", "vsupply vdd 0 {vdd}", *body, *control,
                      ".end", ""])


def probe_results(log):
    """The (coarse, fine, error) of every in-deck probe, in order, from the lane run's log."""
    found = re.findall(r"(?m)^in_deck_probe: coarse (\S+) fine (\S+) error (\S+)\s*$", log)
    stop = re.search(r"(?m)^in_deck_probe: (no word clock edges|coarse code out of range)", log)
    if stop:
        raise BenchError(f"the in-deck ring probe stopped: {stop.group(1)}")
    if not found:
        raise BenchError("the lane run printed no in-deck ring probe")
    return [(int(round(float(coarse))), int(round(float(fine))), float(error)) for coarse, fine, error in found]


def lane_result(folder, run="lane"):
    names = ["clk_word"] + [f"data{k}" for k in range(10)] + [f"edge{k}" for k in range(10)]
    names += [f"up{k}" for k in range(5)] + [f"dn{k}" for k in range(5)] + ["outp", "outn", *DATA_PHASES, "charge"]
    return measure.read_wrdata(Path(folder) / run / "lane.txt", names)


# LANE ANALYSIS

def analyse(settings, time, vectors, bits, data_delay=0.0):
    vdd = settings["vdd"]
    word_edges = measure.crossings(time, vectors["clk_word"], vdd / 2, +1)
    word_edges = word_edges[word_edges + WORD_PERIOD < time[-1]]
    if word_edges.size < HOLD_WINDOW_WORDS:
        raise BenchError(f"{word_edges.size} word clock edges, fewer than {HOLD_WINDOW_WORDS}")
    held = measure.phase_hold_start(measure.phase_errors(word_edges, WORD_PERIOD), HOLD_WINDOW_WORDS, HOLD_SPAN)
    if held is None:
        raise BenchError("the recovered clock never holds its phase against the transmitter")
    held = max(held, int(np.searchsorted(word_edges, DATA_START + DATA_ARRIVAL)))

    sample_times = word_edges + WORD_PERIOD / 2
    words = [measure.digitise(time, vectors[f"data{k}"], sample_times, vdd) for k in range(10)]
    words = [[column[index] for column in words] for index in range(len(sample_times))]
    received = measure.words_to_bits(words[held:])
    result = measure.compare_prbs(received, bits, max_latency=len(bits) - len(received) + 40)
    if result.ambiguous:
        raise BenchError("the received bits do not align with the PRBS7 sent")
    errors, compared, latency = result.errors, result.compared, result.latency

    up_votes = down_votes = 0
    start, stop = word_edges[held], word_edges[held] + compared * UI
    for k in range(5):
        up_votes += measure.pulse_count(time, vectors[f"up{k}"], vdd / 2, start, stop)
        down_votes += measure.pulse_count(time, vectors[f"dn{k}"], vdd / 2, start, stop)
    energy = energy_per_bit(time, vectors["charge"], vdd, start, stop, compared)

    # STALE VOTES
    # Counted from the third word clock edge to the end of the run, so that pull-in is judged as well as the
    # compared window. The first two word periods are left out because the ring has only just started there.
    early_votes = 0
    for k in range(5):
        own, neighbour = vectors[DATA_PHASES[k]], vectors[DATA_PHASES[(k + 1) % 5]]
        for kind in ("up", "dn"):
            early_votes += measure.early_pulses(time, vectors[f"{kind}{k}"], own, neighbour, vdd / 2,
                                                word_edges[2], time[-1])

    difference = vectors["outp"] - vectors["outn"]
    first_bit = int((start - DATA_START) / UI) - 20
    eye, phase, delay = best_eye(time, difference, bits, first_bit, compared)
    arrival = DATA_START + data_delay + delay * UI
    wander, pull_in = clock_wander(word_edges, start, stop, arrival)
    pulses = {kind: np.concatenate([measure.crossings(time, vectors[f"{kind}{k}"], vdd / 2, +1) for k in range(5)])
              for kind in ("up", "dn")}
    try:
        response = measure.vote_response(word_edges[word_edges >= arrival], WORD_PERIOD, pulses["up"], pulses["dn"],
                                         VOTE_LATENCIES)
    except ValueError as error:
        raise BenchError(f"phase step per vote: {error}") from None
    return {
        "window_start_s": start, "window_stop_s": stop, "first_bit": first_bit,
        "errors": errors, "bits": compared, "hold_word": held, "latency_bits": latency,
        "ctle_eye_mv": eye * 1e3, "eye_phase_ps": phase * 1e12, "channel_delay_ui": delay,
        "energy_pj_bit": energy * 1e12, "up_votes": up_votes, "dn_votes": down_votes, "early_votes": early_votes,
        "word_clock_wander_ps": wander * 1e12, "lane_pull_in_bits": pull_in,
        "vote_step_up_ps": response.up_step * 1e12, "vote_step_dn_ps": response.dn_step * 1e12,
        "vote_latency_ns": response.latency * 1e9, "vote_drift_ps_per_word": response.drift * 1e12,
        "vote_fit_residual_ps": response.residual * 1e12,
    }


def clock_wander(word_edges, start, stop, arrival, band=PULL_IN_BAND_UI * UI):
    """Peak-to-peak time-interval error (s) of the word clock against the transmitter's grid over the compared
    window [start, stop], and the bits from the data's arrival at the CTLE output until the clock's phase first
    comes within band (s) of its mean over that window."""
    edges = np.asarray(word_edges, dtype=float)
    errors = measure.phase_errors(edges, WORD_PERIOD)
    inside = (edges >= start - 1e-12) & (edges <= stop + 1e-12)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"{np.count_nonzero(inside)} word clock edges in the compared window, at least 2 needed")
    settled = errors[inside].mean()
    near = np.flatnonzero((edges >= arrival) & (np.abs(errors - settled) <= band))
    if not near.size:
        raise BenchError("the word clock never comes within the pull-in band of its settled phase")
    return float(np.ptp(errors[inside])), max(0, int(math.ceil((edges[near[0]] - arrival) / UI)))


def energy_per_bit(time, charge, vdd, start, stop, bits):
    """Supply energy per bit from the supply's running charge; ngspice's source current is negative when it delivers."""
    if not time[0] <= start < stop <= time[-1] or bits <= 0:
        raise BenchError(f"energy window {start:g} to {stop:g} s or {bits} bits does not fit the run")
    delivered = -(np.interp(stop, time, charge) - np.interp(start, time, charge))
    return vdd * delivered / bits


def best_eye(time, difference, bits, first_bit, count, delays=range(12)):
    """Inner eye on the transmitter's UI grid, over the delay through channel and AFE that opens it most."""
    phases = [index * UI / 40 for index in range(40)]
    first = max(first_bit, 0)
    window = bits[first:first + count]
    t0 = DATA_START + first * UI
    best = None
    for delay in delays:
        eye, phase = measure.eye_height(time, difference, UI, t0, window, delay, phases)
        if best is None or eye > best[0]:
            best = (eye, phase, delay)
    return best


def model_eye(fit, time, bits, first_bit, count):
    """The model's CTLE output for the bits the lane sent, measured as the lane's own eye is."""
    response = PulseResponse(fit.step_response)
    waveform = response.waveform(bits, time, DATA_START)
    return best_eye(time, waveform, bits, first_bit, count)


# MAIN

def print_figures(values):
    for name, value in values.items():
        if isinstance(value, (bool, np.bool_)):
            value = int(value)
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {float(value):.6g}")


def settings_for_run():
    settings = ngspice.settings_from_environment()
    settings["common_mode"] = float(os.environ.get("SIGNOFF_VCM", stimulus.COMMON_MODE))
    # signoff hands parameters on as decimals (1.0), and a code offset must be a whole number of coarse steps
    offset = float(os.environ.get("SIGNOFF_CODE_OFFSET", "0"))
    if offset != round(offset):
        raise BenchError(f"the code offset must be a whole number of coarse steps, not {offset:g}")
    settings["code_offset"] = int(round(offset))
    header = Path(settings["SIGNOFF_HEADER"]).read_text()
    settings["mismatch"] = any(model.endswith("_mismatch") for model in ngspice.mos_models(header))
    settings["in_deck"] = float(os.environ.get("SIGNOFF_IN_DECK", "0")) != 0
    settings["ring_start"] = RING_START + float(os.environ.get("SIGNOFF_RING_DELAY_PS", "0")) * 1e-12
    count = float(os.environ.get("SIGNOFF_PRBS_BITS", PRBS_BITS))
    if count != round(count) or count < PRBS_BITS:
        raise BenchError(f"the PRBS7 run must send a whole number of bits, at least {PRBS_BITS}, not {count:g}")
    settings["prbs_bits"] = int(round(count))
    return settings


def training_figures(trained):
    """Lock time from reset (the run's length where lock never rose), codes and jitter tolerance."""
    hold = trained["hold"]
    return {
        "locked": trained["locked"], "lock_time_us": trained["lock_time_us"],
        "ring_coarse": trained["code"][0], "ring_fine": trained["code"][1],
        "hold_slips": hold["slips"], "hold_bit_errors": hold["bit_errors"], "hold_bits": hold["bits"],
        "hold_lock_low_words": hold["lock_low_words"], "jtol_uipp": trained["jtol"]["uipp"],
        # 0 when no amplitude up to the search's top failed, so that jtol_uipp is a floor, not a measurement
        "jtol_failure_found": trained["jtol"]["failed_uipp"] is not None,
    }


def model_part(settings, folder, niceness=0):
    """Block runs, fit, and the controller trained on the fitted model."""
    fit_dict, block_figures = blocks.measure_blocks(settings, folder, settings["common_mode"], niceness=niceness)
    fit_path = folder / "fit.json"
    fit_path.write_text(json.dumps(fit_dict) + "\n")
    try:
        fit = BlockFit.from_json(fit_path)
    except FitError as error:
        raise BenchError(f"the block runs give no valid fit: {error}") from None
    print_figures(block_figures)

    try:
        trained = training.train(fit_path, folder)
    except training.TrainingError as error:
        raise BenchError(str(error)) from None
    print_figures(training_figures(trained))
    # A run that never locked can hand a code far from 500 MHz, where the transmitter's ppm leaves its range, so its
    # loop figures are taken at the fitted code nearest 500 MHz.
    loop = loop_figures.summary(fit, tuple(trained["code"]) if trained["locked"] else None)
    print_figures(loop)
    return fit, trained, loop


def main(mode):
    if mode not in ("model", "lane"):
        raise BenchError(f"mode must be model or lane, not {mode!r}")
    settings = settings_for_run()
    folder = Path(settings["SIGNOFF_DIR"])
    ngspice.spiceinit(folder)
    check_transistors(settings["SIGNOFF_NETLIST"])
    fit, trained, loop = model_part(settings, folder, BACKGROUND_NICENESS if mode == "model" else 0)
    if mode == "model":
        return 0

    # RING AT THE HANDED CODES, BESIDE THE PRBS7 RUN THROUGH CHANNEL AND LANE
    # In a mismatch sample the block decks hold another ring than the lane deck, so the block check is left out and
    # the lane deck trims its codes on its own ring before the PRBS7; the lane_code_residual row then takes the
    # in-deck error at the trimmed codes.
    handed = (trained["code"][0] + settings["code_offset"], trained["code"][1])
    bits = stimulus.prbs7(settings["prbs_bits"])
    probe = None
    if settings["mismatch"] or settings["in_deck"]:
        probe = RingProbe(loop["fine_lsb_pct"] / 100, loop["hold_fast_pct"] / 100, loop["hold_slow_pct"] / 100,
                          trim=settings["mismatch"])
    runs = [("lane", lane_deck(settings, handed, bits, settings["common_mode"], probe=probe,
                               ring_start=settings["ring_start"]), {})]
    if not settings["mismatch"]:
        runs.insert(0, blocks.ring_point_run(settings, handed, loaded=True))
    logs = ngspice.run_all(folder, runs, jobs=2,
                           niceness={name: BACKGROUND_NICENESS for name, _, _ in runs if name != "lane"})

    def share_of_hold(error):
        return abs(error) / (loop["hold_fast_pct"] if error > 0 else loop["hold_slow_pct"]) * 100

    figures = {"lane_coarse": handed[0], "lane_fine": handed[1]}
    if not settings["mismatch"]:
        ring_error = blocks.ring_point_result(folder, runs[0][0], settings["vdd"])["hz"] / RING_TARGET_HZ - 1
        figures |= {"ring_error_pct": ring_error * 100, "ring_error_of_hold": share_of_hold(ring_error)}
    if probe:
        probes = probe_results(logs["lane"])
        coarse, fine, error = probes[-1]
        figures |= {"in_deck_handed_error_pct": probes[0][2] * 100, "in_deck_error_pct": error * 100,
                    "in_deck_error_of_hold": share_of_hold(error), "in_deck_probes": len(probes)}
        if settings["mismatch"]:
            figures |= {"lane_coarse": coarse, "lane_fine": fine, "trim_coarse_steps": coarse - handed[0],
                        "trim_fine_steps": fine - handed[1], "ring_error_pct": error * 100,
                        "ring_error_of_hold": share_of_hold(error)}
    print_figures(figures)

    time, vectors = lane_result(folder)
    results = analyse(settings, time, vectors, bits)
    eye, _, _ = model_eye(fit, time, bits, results["first_bit"], results["bits"])
    results["model_eye_mv"] = eye * 1e3
    results["eye_error_pct"] = eye_error_pct(eye, results["ctle_eye_mv"] * 1e-3)
    results["vdd"] = settings["vdd"]
    (folder / "lane_results.json").write_text(json.dumps(results, indent=1, default=float) + "\n")
    print_figures({name: value for name, value in results.items()
                   if not name.endswith("_s") and name not in ("vdd", "first_bit")})
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "lane"))
    except (BenchError, ValueError, FitError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
