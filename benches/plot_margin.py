#!/usr/bin/env python3
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import margin, stimulus  # noqa: E402
from model.pulse import PulseResponse  # noqa: E402

OUTPUT = ROOT / "doc" / "plots" / "margin_scan_tt.png"
MARKERS = {"data": "o", "edge": "s"}
COLOURS = {"data": "tab:blue", "edge": "tab:orange"}


def model_estimate(folder, loop_phase_ps):
    """Share of PRBS7 bits wrong by the run's fitted pulse response over one UI around the loop's phase (ps), the
    model's own settling phase put at the lane's."""
    response = PulseResponse(json.loads((Path(folder) / "fit.json").read_text())["step_response"])
    pattern = stimulus.prbs7(127)
    near_peak = response.peak_s * 1e12 + np.arange(-100, 101)
    settled = margin.settling_phase(near_peak, [margin.model_net_votes(response, pattern, x * 1e-12)
                                                for x in near_peak])
    offsets = np.arange(-200, 201)
    shares = [margin.model_error_share(response, pattern, (settled + offset) * 1e-12) for offset in offsets]
    return loop_phase_ps + offsets, np.array(shares)


def main(folder):
    record = json.loads((Path(folder) / "margin_points.json").read_text())
    figures = record["figures"]
    loop = figures["loop_phase_ps"]
    # one UI centred on the loop's phase
    for point in record["points"]:
        point["shown_ps"] = loop + float(margin.wrapped(point["phase_ps"] - loop))
    points = sorted(record["points"], key=lambda point: point["shown_ps"])

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (rates, votes) = plt.subplots(2, 1, figsize=(6.4, 5.6), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1.3]})

    # ERRORS PER BIT
    for sampler in ("data", "edge"):
        mine = [point for point in points if point["sampler"] == sampler]
        failing = [point for point in mine if point["errors"]]
        clean = [point for point in mine if not point["errors"]]
        if failing:
            rates.semilogy([point["shown_ps"] for point in failing],
                           [point["errors"] / point["bits"] for point in failing], MARKERS[sampler],
                           color=COLOURS[sampler], label=f"{sampler} samplers, errors / bits compared")
        if clean:
            rates.semilogy([point["shown_ps"] for point in clean], [1 / point["bits"] for point in clean],
                           MARKERS[sampler], mfc="none", color=COLOURS[sampler],
                           label=f"{sampler} samplers, no error (drawn at 1 / bits compared)")
        for point in failing:
            count = "all" if point["ambiguous"] else point["errors"]
            rates.annotate(f"{count}/{point['bits']}", (point["shown_ps"], point["errors"] / point["bits"]),
                           (4, 4), textcoords="offset points", fontsize=6)
    phases, shares = model_estimate(folder, loop)
    rates.semilogy(phases, np.where(shares > 0, shares, np.nan), color="tab:gray", lw=0.9,
                   label="model's estimate: PRBS7 bits wrong by the fitted pulse response,\n"
                         "no noise, no offsets, its settling phase put at the lane's")
    rates.axvline(loop, color="tab:green", lw=1.0, label=f"loop's settling phase (net votes zero), {loop:.0f} ps")
    rates.axvspan(loop - figures["margin_early_ps"], loop + figures["margin_late_ps"], color="tab:green", alpha=0.08)
    rates.annotate(f"early margin\n{figures['margin_early_ps']:.0f} ps", (loop - figures["margin_early_ps"] / 2, 2e-2),
                   ha="center", fontsize=8)
    rates.annotate(f"late margin\n{figures['margin_late_ps']:.0f} ps", (loop + figures["margin_late_ps"] / 2, 2e-2),
                   ha="center", fontsize=8)
    rates.set_ylim(1e-4, 5)
    rates.set_ylabel("bit errors per bit compared")
    rates.grid(True, alpha=0.3)
    rates.legend(fontsize=6.5, loc="lower center")
    rates.set_title(f"Sampling phase scan, transistor lane, tt, extracted slice (make margin-scan)\n"
                    f"open loop at codes {record['code'][0]}/{record['code'][1]} (handed "
                    f"{record['handed_code'][0]}/{record['handed_code'][1]}), ring {figures['ring_error_pct']:+.3f} %,\n"
                    f"phase moves {figures['ring_drift_ps']:+.0f} ps over the {figures['window_ns']:.0f} ns compared",
                    fontsize=8.5)

    # NET VOTES
    runs = [point for point in points if point["sampler"] == "data"]
    votes.plot([point["shown_ps"] for point in runs],
               [(point["up"] - point["dn"]) / point["bits"] for point in runs], "o-", color="tab:gray", ms=4)
    votes.axhline(0, color="black", lw=0.6)
    votes.axvline(loop, color="tab:green", lw=1.0)
    votes.set_ylabel("(UP - DN) per bit,\nby data phase", fontsize=8)
    votes.set_xlabel("sampling phase (ps), 0 at the data samplers with the data undelayed")
    votes.grid(True, alpha=0.3)
    votes.set_xlim(loop - 210, loop + 210)
    figure.tight_layout()
    figure.savefig(OUTPUT)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/lane-runs/margin/spec/margin/tt")
