#!/usr/bin/env python3
import pathlib
import re
import subprocess
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = ROOT / "spice" / "tatrec_channel.sp"
OUTPUT = ROOT / "doc" / "plots" / "channel_loss.png"
NYQUIST = 1.25e9

DECK = f"""\
channel loss
.include {NETLIST}
Vp srcp 0 dc 0 ac 0.5
Vn srcn 0 dc 0 ac -0.5
Rsource_p srcp inp 50
Rsource_n srcn inn 50
Xchannel inp inn outp outn tatrec_channel
Rload_p outp 0 50
Rload_n outn 0 50
.control
set num_threads=1
ac dec 100 10e6 5e9
wrdata sweep.txt v(outp)-v(outn)
ac lin 1 {NYQUIST:g} {NYQUIST:g}
wrdata nyquist.txt v(outp)-v(outn)
.endc
.end
"""


def sdd21(path):
    data = np.atleast_2d(np.loadtxt(path))
    return data[:, 0], 20 * np.log10(np.abs(2 * (data[:, 1] + 1j * data[:, 2])))


def simulate(folder):
    if not NETLIST.is_file():
        raise SystemExit(f"plot_channel: {NETLIST} is missing, run spice/channel_gen.py")
    (folder / "loss.sp").write_text(DECK)
    run = subprocess.run(["ngspice", "-b", "loss.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    log = run.stdout + run.stderr
    if run.returncode != 0 or re.search(r"error", log, re.I) or not (folder / "nyquist.txt").is_file():
        raise SystemExit(f"plot_channel: ngspice failed\n{log}")
    return sdd21(folder / "sweep.txt"), sdd21(folder / "nyquist.txt")


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with tempfile.TemporaryDirectory() as folder:
        (freq, gain), (_, nyquist) = simulate(pathlib.Path(folder))

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogx(freq, gain, color="tab:blue")
    axes.axvline(NYQUIST, color="grey", linestyle=":")
    axes.plot([NYQUIST], nyquist, "o", color="tab:red")
    axes.annotate(f"{nyquist[0]:.1f} dB at 1.25 GHz", (NYQUIST, nyquist[0]), xytext=(-130, -25),
                  textcoords="offset points", arrowprops={"arrowstyle": "-", "color": "grey"})
    axes.set_xlim(freq[0], freq[-1])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("SDD21 (dB)")
    axes.set_title("TATREC channel model, ngspice ac, pads included", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT.relative_to(ROOT)}: SDD21 {nyquist[0]:.2f} dB at 1.25 GHz")


if __name__ == "__main__":
    main()
