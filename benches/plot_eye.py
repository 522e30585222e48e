#!/usr/bin/env python3
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import lane, measure  # noqa: E402

OUTPUT = ROOT / "doc" / "plots" / "ctle_eye_tt.png"


def main(folder):
    folder = Path(folder)
    results = json.loads((folder / "lane_results.json").read_text())
    names = ["clk_word"] + [f"data{k}" for k in range(10)] + [f"edge{k}" for k in range(10)]
    names += [f"up{k}" for k in range(5)] + [f"dn{k}" for k in range(5)] + ["outp", "outn", "charge"]
    time, vectors = measure.read_wrdata(folder / "lane" / "lane.txt", names)
    inside = (time >= results["window_start_s"]) & (time <= results["window_stop_s"])
    origin = lane.DATA_START + results["channel_delay_ui"] * lane.UI + results["eye_phase_ps"] * 1e-12
    phase = ((time[inside] - origin + lane.UI) % (2 * lane.UI)) - lane.UI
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
    axes.set_title(f"CTLE output eye, tt, lane bench with extracted slices: {results['bits']} bits, "
                   f"inner eye {results['ctle_eye_mv']:.0f} mV", fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUTPUT)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/signoff/tatrec.sim.lane/spec/lane/tt")
