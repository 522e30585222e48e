#!/usr/bin/env python3
"""Lane bench: picks the ring codes on the loaded transistor ring, then carries PRBS7 through channel and lane."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure, stimulus  # noqa: E402

UI = stimulus.UI
RING_TARGET_HZ = 500e6
RING_PERIOD = 2e-9
WORD_PERIOD = 4e-9
PRBS_PERIODS = 5
RING_START = 2e-9
DATA_START = 1e-9
# The print step also caps ngspice's internal step. 20 ps moved the ring period by 0.08 % against 5 ps,
# at 40 % of the run time, and the code sweep and the lane run share it.
TRAN_STEP = 20e-12

CELLS = ["tatrec_term", "tatrec_bias", "tatrec_ctle", "tatrec_slice", "tatrec_cp", "tatrec_idac",
         "tatrec_ring", "tatrec_clkbuf", "tatrec_div2", "tatrec_retimer"]
UPPER_LEVELS = ["tatrec_afe.sp", "tatrec_detector.sp", "tatrec_clocking.sp", "tatrec_lane.sp"]
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "rhigh", "cap_cmim"}
COARSE_BITS, FINE_BITS = 7, 6
SEARCH_RUNS = 3
SEARCH_SPAN = 0.01     # bracketing points closer than this are interpolated without another run
RING_SETTLE = 4e-9


class BenchError(Exception):
    pass


# ENVIRONMENT

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise BenchError(f"{name} names no file: {settings[name]}")
    settings["vdd"] = float(settings["SIGNOFF_VDD"])
    check_corner(Path(settings["SIGNOFF_HEADER"]).read_text(), os.environ.get("SIGNOFF_PROCESS", ""),
                 os.environ.get("SIGNOFF_TEMP", ""), settings["vdd"])
    return settings


def check_corner(header, process, temperature, vdd):
    """The header loads the MOS models, temperature and supply of the corner that the bench was told it runs."""
    models = re.findall(r"(?m)^\.lib\s+\S*cornerMOSlv\.lib\s+(\S+)", header)
    if models != [f"mos_{process}"]:
        raise BenchError(f"the header loads MOS models {models}, not mos_{process}")
    temperatures = [float(value) for value in re.findall(r"(?m)^\.temp\s+(\S+)", header)]
    if not temperature or temperatures != [float(temperature)]:
        raise BenchError(f"the header sets temperature {temperatures}, not {temperature}")
    supplies = [float(value) for value in re.findall(r"(?m)^\.param\s+vdd\s*=\s*(\S+)", header)]
    if supplies != [vdd]:
        raise BenchError(f"the header sets vdd {supplies}, not {vdd}")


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


# DECKS

def spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def code_bits(prefix, code, width):
    return {f"{prefix}{bit}": (code >> bit) & 1 for bit in range(width)}


def control_sources(vdd, code, boost, cp_en):
    """Static control inputs behind 200 ohm, and ring_en released at RING_START."""
    value = code_bits("coarse", code[0], COARSE_BITS) | code_bits("fine", code[1], FINE_BITS)
    value |= {"boost0": boost & 1, "boost1": boost >> 1 & 1, "cp_en": cp_en}
    lines = []
    for name, level in value.items():
        lines.append(f"v{name} {name}_src 0 dc {vdd * level:.4f}")
        lines.append(f"r{name} {name}_src {name} 200")
    lines.append(f"vring_en ring_en_src 0 pwl(0 0 {RING_START:.4e} 0 {RING_START + 50e-12:.4e} {vdd:.4f})")
    lines.append("rring_en ring_en_src ring_en 200")
    return lines


def lane_instance():
    ports = ["rxp", "rxn"] + [f"coarse{bit}" for bit in range(COARSE_BITS)] + [f"fine{bit}" for bit in range(FINE_BITS)]
    ports += ["boost0", "boost1", "cp_en", "ring_en"] + [f"data{k}" for k in range(10)] + [f"edge{k}" for k in range(10)]
    ports += ["clk_word", "vdd", "0"]
    return "xlane " + " ".join(ports) + " tatrec_lane"


def deck(settings, title, body, stop, saves, output, bench_parts=(), charge=False):
    """A transient deck that writes the saved vectors on the TRAN_STEP grid, and the supply's charge if asked."""
    includes = [f'.include "{settings["SIGNOFF_HEADER"]}"', f'.include "{settings["SIGNOFF_NETLIST"]}"']
    includes += [f'.include "{ROOT / "spice" / name}"' for name in [*UPPER_LEVELS, *bench_parts]]
    written = saves + ["charge"] * charge
    control = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(saves)}" + " vsupply#branch" * charge,
        f"tran {TRAN_STEP:.3e} {stop:.4e}",
    ]
    # integrated on the simulator's own time points, so that switching spikes are not lost to the grid
    control += ["let charge = integ(vsupply#branch)"] * charge
    control += [f"linearize {' '.join(written)}", f"wrdata {output} {' '.join(written)}", ".endc"]
    return "\n".join([f"* {title}", *includes, "", "vsupply vdd 0 {vdd}", *body, *control, ".end", ""])


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    environment_variables = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment_variables,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n")
           if re.search(r"(?i)^\s*error|timestep too small|simulation\(s\) aborted|cannot open|no such command", line)]
    if result.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {name}: " + (bad[0] if bad else f"exit {result.returncode}"))


# RING CODES

def idle_line(vdd):
    return [f"vrxp rxp_src 0 {stimulus.COMMON_MODE:.3f}", "rrxp rxp_src rxp 50",
            f"vrxn rxn_src 0 {stimulus.COMMON_MODE:.3f}", "rrxn rxn_src rxn 50"]


def ring_frequencies(settings, folder, name, codes, window):
    """Loaded ring frequency at each (coarse, fine), the lane idle and the CP off.

    A code step kicks the DAC's gate line, which settles over about 0.3 us, so every code gets its own operating
    point: the code sources are altered and the transient is run again from a new operating point."""
    vdd = settings["vdd"]
    stop = RING_START + RING_SETTLE + window
    body = idle_line(vdd) + control_sources(vdd, codes[0], boost=3, cp_en=0) + [lane_instance()]
    includes = [f'.include "{settings["SIGNOFF_HEADER"]}"', f'.include "{settings["SIGNOFF_NETLIST"]}"']
    includes += [f'.include "{ROOT / "spice" / level}"' for level in UPPER_LEVELS]
    control = [".control", "set wr_singlescale", "set wr_vecnames", "save xlane.ph0"]
    for index, code in enumerate(codes):
        for bit, level in (code_bits("coarse", code[0], COARSE_BITS) | code_bits("fine", code[1], FINE_BITS)).items():
            control.append(f"alter v{bit} dc = {vdd * level:.4f}")
        control += [f"tran {TRAN_STEP:.3e} {stop:.4e}", "linearize v(xlane.ph0)",
                    f"wrdata {name}_{index}.txt v(xlane.ph0)", "destroy all"]
    control.append(".endc")
    run(folder, name, "\n".join([f"* loaded ring, {name}", *includes, "", "vsupply vdd 0 {vdd}", *body,
                                  *control, ".end", ""]))
    frequencies = []
    for index in range(len(codes)):
        time, vectors = measure.read_wrdata(folder / f"{name}_{index}.txt", ["ph0"])
        frequencies.append(measure.frequency(time, vectors["ph0"], vdd / 2, RING_START + RING_SETTLE))
    return frequencies


def units(code):
    return 16 * code[0] + code[1]


def code_of(unit_count):
    """The code nearest a DAC unit count, with the fine code kept near mid-range."""
    coarse = max(0, min(127, int(round((unit_count - 32) / 16))))
    fine = max(0, min(63, int(round(unit_count - 16 * coarse))))
    return coarse, fine


def interpolate(points, target):
    """The DAC unit count at which the loaded ring runs at target, between the nearest measured points around it."""
    pairs = sorted(points.items())
    below = [(count, value) for count, value in pairs if value <= target]
    above = [(count, value) for count, value in pairs if value >= target]
    if not below or not above:
        values = [value for _, value in pairs]
        raise BenchError(f"the loaded ring does not reach {target / 1e6:.0f} MHz over the codes swept: "
                         f"{min(values) / 1e6:.1f} to {max(values) / 1e6:.1f} MHz")
    (low_count, low_value), (high_count, high_value) = below[-1], above[0]
    if high_value == low_value:
        return float(low_count)
    return low_count + (target - low_value) * (high_count - low_count) / (high_value - low_value)


def pick_codes(settings, folder):
    """Search the loaded ring's codes for 500 MHz: three coarse codes, then up to three narrowing runs of two."""
    wide = [(32, 32), (64, 32), (96, 32)]
    measured = dict(zip(wide, ring_frequencies(settings, folder, "ring_wide", wide, 8e-9)))
    for attempt in range(SEARCH_RUNS):
        estimate = interpolate({units(code): value for code, value in measured.items()}, RING_TARGET_HZ)
        narrow = [code for code in dict.fromkeys(code_of(estimate + offset) for offset in (-4, 4))
                  if code not in measured]
        if narrow:
            values = ring_frequencies(settings, folder, f"ring_narrow{attempt}", narrow, 8e-9)
            measured.update(zip(narrow, values))
        below = [value for value in measured.values() if value <= RING_TARGET_HZ]
        above = [value for value in measured.values() if value >= RING_TARGET_HZ]
        if below and above and (min(above) - max(below)) / RING_TARGET_HZ < SEARCH_SPAN:
            break
    chosen = code_of(interpolate({units(code): value for code, value in measured.items()}, RING_TARGET_HZ))
    check = ring_frequencies(settings, folder, "ring_check", [chosen], 16e-9)[0]
    return chosen, check, sorted(measured.items())


# LANE RUN

def lane_run(settings, folder, code, bits):
    vdd = settings["vdd"]
    driver = stimulus.driver_lines(bits, "tx_p", "tx_n", start=DATA_START)
    body = driver + ["xchannel tx_p tx_n rxp rxn tatrec_channel"]
    body += control_sources(vdd, code, boost=3, cp_en=1) + [lane_instance()]
    saves = ["v(clk_word)"] + [f"v(data{k})" for k in range(10)] + [f"v(edge{k})" for k in range(10)]
    saves += [f"v(xlane.up{k})" for k in range(5)] + [f"v(xlane.dn{k})" for k in range(5)]
    saves += ["v(xlane.outp)", "v(xlane.outn)"]
    stop = DATA_START + len(bits) * UI + 4 * WORD_PERIOD
    text = deck(settings, "lane, PRBS7 through channel", body, stop, saves, "lane.txt", ["tatrec_channel.sp"],
                charge=True)
    run(folder, "lane", text)
    names = ["clk_word"] + [f"data{k}" for k in range(10)] + [f"edge{k}" for k in range(10)]
    names += [f"up{k}" for k in range(5)] + [f"dn{k}" for k in range(5)] + ["outp", "outn", "charge"]
    return measure.read_wrdata(folder / "lane.txt", names)


def analyse(settings, time, vectors, bits):
    vdd = settings["vdd"]
    word_edges = measure.crossings(time, vectors["clk_word"], vdd / 2, +1)
    word_edges = word_edges[word_edges + WORD_PERIOD < time[-1]]
    sample_times = word_edges + WORD_PERIOD / 2
    words = []
    for k in range(10):
        words.append(measure.digitise(time, vectors[f"data{k}"], sample_times, vdd))
    words = [[column[index] for column in words] for index in range(len(sample_times))]

    up_counts, down_counts = [], []
    for start in word_edges:
        stop = start + WORD_PERIOD
        up_counts.append(sum(measure.pulse_count(time, vectors[f"up{k}"], vdd / 2, start, stop) for k in range(5)))
        down_counts.append(sum(measure.pulse_count(time, vectors[f"dn{k}"], vdd / 2, start, stop) for k in range(5)))
    balanced = measure.vote_balance(up_counts, down_counts, window=8)
    if balanced is None:
        raise BenchError("UP and DN counts never balance: the loop did not lock")

    received = measure.words_to_bits(words[balanced:])
    result = measure.compare_prbs(received, bits, max_latency=len(bits) - len(received) + 40)
    if result.ambiguous:
        raise BenchError("the received bits do not align with the PRBS7 sent")
    errors, compared, latency = result.errors, result.compared, result.latency

    start, stop = word_edges[balanced], word_edges[balanced] + compared * UI
    energy = energy_per_bit(time, vectors["charge"], vdd, start, stop, compared)

    difference = vectors["outp"] - vectors["outn"]
    first_bit = int((start - DATA_START) / UI) - 20
    eye, phase, skew = best_eye(time, difference, bits, first_bit, compared)
    return {
        "window_start_s": start, "window_stop_s": stop,
        "errors": errors, "bits": compared, "lock_word": balanced, "latency_bits": latency,
        "ctle_eye_mv": eye * 1e3, "eye_phase_ps": phase * 1e12, "channel_delay_ui": skew,
        "energy_pj_bit": energy * 1e12, "up_votes": sum(up_counts[balanced:]), "dn_votes": sum(down_counts[balanced:]),
    }


def energy_per_bit(time, charge, vdd, start, stop, bits):
    """Supply energy per bit from the supply's running charge; ngspice's source current is negative when it delivers."""
    if not time[0] <= start < stop <= time[-1] or bits <= 0:
        raise BenchError(f"energy window {start:g} to {stop:g} s or {bits} bits does not fit the run")
    delivered = -(np.interp(stop, time, charge) - np.interp(start, time, charge))
    return vdd * delivered / bits


def best_eye(time, difference, bits, first_bit, count):
    """Inner eye on the transmitter's UI grid, over the delay through channel and AFE that opens it most."""
    phases = [index * UI / 40 for index in range(40)]
    best = None
    for delay in range(0, 12):
        window = bits[max(first_bit, 0):max(first_bit, 0) + count]
        t0 = DATA_START + max(first_bit, 0) * UI
        eye, phase = measure.eye_height(time, difference, UI, t0, window, delay, phases)
        if best is None or eye > best[0]:
            best = (eye, phase, delay)
    return best


# MAIN

def main():
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    spiceinit(folder)
    check_transistors(settings["SIGNOFF_NETLIST"])

    code, frequency, points = pick_codes(settings, folder)
    for (coarse, fine), value in points:
        print(f"ring_sweep_mhz_c{coarse}_f{fine} = {value / 1e6:.3f}")
    print(f"ring_coarse = {code[0]}")
    print(f"ring_fine = {code[1]}")
    print(f"ring_error_pct = {(frequency - RING_TARGET_HZ) / RING_TARGET_HZ * 100:.4f}")

    bits = stimulus.prbs7(PRBS_PERIODS * 127)
    time, vectors = lane_run(settings, folder, code, bits)
    results = analyse(settings, time, vectors, bits)
    results["vdd"] = settings["vdd"]
    (folder / "lane_results.json").write_text(json.dumps(results, indent=1, default=float) + "\n")
    for name, value in results.items():
        if name.endswith("_s") or name == "vdd":
            continue
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
