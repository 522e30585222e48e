import importlib.util
import pathlib
import re
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = ROOT / "spice" / "tatrec_channel.sp"

PULSE_WIDTH = 400e-12
PULSE_EDGE = 60e-12
PULSE_START = 0.5e-9
FFT_STEP = 5e6
FFT_TOP = 20e9

# 100 ohm differential source and load, 1 V open-circuit differential
BENCH = """\
Vp srcp 0 {positive}
Vn srcn 0 {negative}
Rsource_p srcp inp 50
Rsource_n srcn inn 50
Xchannel inp inn outp outn tatrec_channel
Rload_p outp 0 50
Rload_n outn 0 50
"""


def simulate(folder, netlist, sources, analyses):
    netlist = pathlib.Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"no channel netlist at {netlist}")
    if not re.search(r"^\.subckt tatrec_channel inp inn outp outn\s*$", netlist.read_text(), re.M):
        raise ValueError(f"{netlist} does not define tatrec_channel inp inn outp outn")

    control = ["set num_threads=1"]
    for name, (command, vector) in analyses.items():
        (folder / f"{name}.txt").unlink(missing_ok=True)
        control += [command, f"wrdata {name}.txt {vector}"]
    deck = folder / "channel.sp"
    deck.write_text(
        "channel check\n"
        f".include {netlist.resolve()}\n"
        + BENCH.format(**sources)
        + ".control\n" + "\n".join(control) + "\n.endc\n.end\n"
    )

    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    log = run.stdout + run.stderr
    if run.returncode != 0 or re.search(r"error|warning|unknown|can't|cannot", log, re.I):
        raise RuntimeError(f"ngspice failed on {netlist}:\n{log}")

    results = {}
    for name in analyses:
        path = folder / f"{name}.txt"
        if not path.is_file() or path.stat().st_size == 0:
            raise RuntimeError(f"ngspice wrote no {name} data")
        data = np.atleast_2d(np.loadtxt(path))
        if not np.all(np.isfinite(data)):
            raise RuntimeError(f"{name} data is not finite")
        results[name] = data
    return results


def ac_sources():
    return {"positive": "dc 0 ac 0.5", "negative": "dc 0 ac -0.5"}


def pulse_sources():
    points = [0, PULSE_START, PULSE_START + PULSE_EDGE, PULSE_START + PULSE_WIDTH,
              PULSE_START + PULSE_WIDTH + PULSE_EDGE]
    levels = [0, 0, 1, 1, 0]

    def pwl(sign):
        return "pwl(" + " ".join(f"{t:.4g} {sign * 0.5 * v:g}" for t, v in zip(points, levels)) + ")"

    return {"positive": pwl(1), "negative": pwl(-1)}


def differential_loss(data):
    gain = 2 * (data[:, 1] + 1j * data[:, 2])
    return data[:, 0], -20 * np.log10(np.abs(gain))


def lossless_delay(netlist=NETLIST):
    match = re.search(r"^Tdelay .*\btd=(\S+)", netlist.read_text(), re.M | re.I)
    return float(match.group(1))


def fft_pulse_response(ac_dc, ac_grid, delay):
    freq = np.concatenate([[0.0], ac_grid[:, 0]])
    gain = 2 * np.concatenate([[ac_dc[0, 1]], ac_grid[:, 1] + 1j * ac_grid[:, 2]])
    gain *= np.exp(2j * np.pi * freq * delay)

    # trapezoid of 400 ps at half height with 60 ps edges, 1 V differential open circuit
    centre = PULSE_START + PULSE_EDGE / 2 + PULSE_WIDTH / 2
    spectrum = PULSE_WIDTH * np.sinc(freq * PULSE_WIDTH) * np.sinc(freq * PULSE_EDGE)
    spectrum = spectrum * np.exp(-2j * np.pi * freq * centre)

    # zero padding only refines the time grid
    points = 16 * len(freq)
    response = np.fft.irfft(gain * spectrum / 2, n=points) * points * FFT_STEP
    time = np.arange(points) / (points * FFT_STEP)
    return time, response


@pytest.fixture(scope="module")
def ac_results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel_ac")
    vector = "v(outp)-v(outn)"
    count = int(round(FFT_TOP / FFT_STEP))
    return simulate(folder, NETLIST, ac_sources(), {
        "nyquist": ("ac lin 1 1.25e9 1.25e9", vector),
        "sweep": ("ac dec 100 1e8 2.5e9", vector),
        "dc": ("ac lin 1 1 1", vector),
        "grid": (f"ac lin {count} {FFT_STEP:g} {FFT_TOP:g}", vector),
    })


def test_netlist_matches_generator():
    spec = importlib.util.spec_from_file_location("channel_gen", ROOT / "spice" / "channel_gen.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert NETLIST.read_text() == generator.netlist(generator.fit_branches())


def test_loss_at_nyquist(ac_results):
    _, loss = differential_loss(ac_results["nyquist"])
    assert loss[0] == pytest.approx(14.0, abs=0.5)


def test_loss_rises_monotonically(ac_results):
    freq, loss = differential_loss(ac_results["sweep"])
    assert freq[0] == pytest.approx(1e8) and freq[-1] == pytest.approx(2.5e9)
    assert np.all(np.diff(loss) > 0)


def test_dc_loss_is_small(ac_results):
    _, loss = differential_loss(ac_results["dc"])
    assert 0.2 < loss[0] < 1.0


def test_pulse_response_matches_ac(ac_results, tmp_path):
    delay = lossless_delay()
    transient = simulate(tmp_path, NETLIST, pulse_sources(), {
        "pulse": ("tran 1p 15n 0 2p", "v(outp)-v(outn)"),
    })["pulse"]

    time, expected = fft_pulse_response(ac_results["dc"], ac_results["grid"], delay)
    window = time < 15e-9 - delay
    simulated = np.interp(time[window] + delay, transient[:, 0], transient[:, 1])
    peak = expected[window].max()

    assert 0.15 < peak < 0.35
    assert time[window][np.argmax(simulated)] == pytest.approx(time[np.argmax(expected)], abs=10e-12)
    assert np.abs(simulated - expected[window]).max() < 0.03 * peak


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        simulate(tmp_path, tmp_path / "absent.sp", ac_sources(), {"nyquist": ("ac lin 1 1.25e9 1.25e9", "v(outp)")})


@pytest.mark.parametrize("damage", ["truncated", "bad value", "wrong ports", "empty"])
def test_garbled_netlist_raises(tmp_path, damage):
    text = NETLIST.read_text()
    if damage == "truncated":
        text = text[: len(text) // 2]
    elif damage == "bad value":
        text = re.sub(r"^(Rseries2_3 \S+ \S+) \S+", r"\1 fast", text, flags=re.M)
    elif damage == "wrong ports":
        text = text.replace("Xleg_n inn outn", "Xleg_n inn outn spare")
    else:
        text = ""
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(text)

    with pytest.raises((RuntimeError, ValueError)):
        simulate(tmp_path, garbled, ac_sources(), {"nyquist": ("ac lin 1 1.25e9 1.25e9", "v(outp)-v(outn)")})
