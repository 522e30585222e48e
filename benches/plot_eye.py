#!/usr/bin/env python3
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import lane, measure, stimulus  # noqa: E402

PLOTS = ROOT / "doc" / "plots"
PHASES = 40


def eye_width(time, difference, results, bits):
    """Open width of the inner eye on a grid centred on the lane's best phase, at its channel delay."""
    step = lane.UI / PHASES
    phases = results["eye_phase_ps"] * 1e-12 + (np.arange(PHASES) - PHASES // 2) * step
    first = max(results["first_bit"], 0)
    window = bits[first:first + results["bits"]]
    t0 = lane.DATA_START + first * lane.UI
    return measure.eye_width(time, difference, lane.UI, t0, window, results["channel_delay_ui"], phases)


def main(folder, corner):
    folder = Path(folder)
    results = json.loads((folder / "lane_results.json").read_text())
    time, vectors = lane.lane_result(folder)
    inside = (time >= results["window_start_s"]) & (time <= results["window_stop_s"])
    origin = lane.DATA_START + results["channel_delay_ui"] * lane.UI + results["eye_phase_ps"] * 1e-12
    phase = ((time[inside] - origin + lane.UI) % (2 * lane.UI)) - lane.UI
    width = eye_width(time, vectors["outp"] - vectors["outn"], results, stimulus.prbs7(lane.PRBS_BITS))
    print(f"ctle_eye_mv = {results['ctle_eye_mv']:.4g}")
    print(f"ctle_eye_width_ps = {width * 1e12:.4g}")
    difference = (vectors["outp"] - vectors["outn"])[inside]

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    order = np.argsort(time[inside])
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    breaks = np.flatnonzero(np.diff(phase[order]) < 0) + 1
    for segment in np.split(np.arange(order.size), breaks):
        axes.plot(phase[order][segment] * 1e12, difference[order][segment] * 1e3, color="tab:blue", lw=0.4, alpha=0.5)
    axes.axvline(0, color="tab:red", lw=0.8)
    axes.set_xlabel("time from best sampling phase (ps)")
    axes.set_ylabel("CTLE output, differential (mV)")
    axes.set_title(f"CTLE output eye, {corner}, lane bench with extracted slices: {results['bits']} bits,\n"
                   f"inner eye {results['ctle_eye_mv']:.0f} mV, open {width * 1e12:.0f} ps", fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()

    # Hundreds of translucent traces give a PNG of 150 kB; a 64-colour palette keeps it under a third of that.
    from io import BytesIO
    from PIL import Image
    buffer = BytesIO()
    figure.savefig(buffer, format="png")
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    image.save(PLOTS / f"ctle_eye_{corner}.png", optimize=True)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_eye.py LANE_RUN_FOLDER CORNER")
    main(sys.argv[1], sys.argv[2])
