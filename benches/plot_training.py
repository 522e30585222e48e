#!/usr/bin/env python3
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "doc" / "plots" / "training_tt.png"
STATES = ["RESET", "WAIT", "COARSE", "FINE", "LOCKED", "FAIL"]


def main(folder):
    record = json.loads((Path(folder) / "training" / "training.json").read_text())
    trace = [point for point in record["trace"] if point[0] <= record["lock_time_us"] + 4]
    time = [point[0] for point in trace]

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (codes, states) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True,
                                           gridspec_kw={"height_ratios": [3, 1]})
    codes.step(time, [point[2] for point in trace], where="post", label="coarse")
    fine_axis = codes.twinx()
    fine_axis.step(time, [point[3] for point in trace], where="post", color="tab:orange", label="fine")
    codes.set_ylabel("coarse code")
    fine_axis.set_ylabel("fine code", color="tab:orange")
    codes.axvline(record["lock_time_us"], color="tab:green", lw=0.8)
    codes.set_title(f"Training from reset, tt, RTL in Icarus around the model (make fits)\nlock at "
                    f"{record['lock_time_us']:.2f} us, codes {record['code'][0]}/{record['code'][1]}", fontsize=9)
    codes.grid(True, alpha=0.3)
    states.step(time, [point[1] for point in trace], where="post", color="tab:gray")
    states.step(time, [point[4] * 4 for point in trace], where="post", color="tab:green", lw=0.8)
    states.set_yticks(range(len(STATES)), STATES, fontsize=7)
    states.set_xlabel("time from rst_n released (us)")
    figure.tight_layout()
    figure.savefig(OUTPUT)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/runs/fits/spec/model/tt")
