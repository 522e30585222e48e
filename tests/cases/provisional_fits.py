#!/usr/bin/env python3
import json
import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
UI = 400e-12

# SCHEMATIC FIGURES
# Ring bench figures from doc/notes/clocking-design.md: fmin, fmid, fmax (MHz), one coarse step at
# mid-code (%), and the phase step of one 400 ps pump pulse (ps). The lane bench's chosen code and its
# ring error come from the README results, as do the detector's pulse widths and delay.
CORNERS = {
    "tt": {"ring": (246.5, 494.2, 685.7), "coarse_pct": 0.67, "cp_ps": (4.8, 5.3),
           "lane_code": (66, 28), "lane_error_pct": -0.003,
           "width_ps": (322, 369), "delay_ps": 599, "ctle_dc_db": -2.48, "eye_mv": 269},
    "ss": {"ring": (263.9, 496.9, 645.0), "coarse_pct": 0.56, "cp_ps": (3.9, 4.9),
           "lane_code": (65, 34), "lane_error_pct": 0.016,
           "width_ps": (170, 275), "delay_ps": 791, "ctle_dc_db": -0.13, "eye_mv": 371},
    "ff": {"ring": (253.0, 528.5, 753.8), "coarse_pct": 0.73, "cp_ps": (5.1, 5.6),
           "lane_code": (57, 25), "lane_error_pct": -0.007,
           "width_ps": (399, 430), "delay_ps": 491, "ctle_dc_db": -2.65, "eye_mv": 240},
}
PUMP_PULSE = 400e-12

# SYNTHETIC STEP RESPONSE
SWING_PPD = 0.6                 # V, bench driver into 100 ohm
LINE_DC = 200 / 212             # 12 ohm of line, both legs, between the 100 ohm source and load
LINE_DELAY = 1.98e-9            # 0.3 m at 6.6 ns/m, spice/channel_gen.py
STEP_DT = 10e-12
STEP_T0 = 1e-9
STEP_LENGTH = 8e-9

SOURCE = ("provisional, typed in from the schematic figures of README.md (detector bench UP/DN widths at 20 mV and "
          "200 mV and edge clock to UP/DN, lane bench chosen code and its ring error) and doc/notes/clocking-design.md "
          "(ring bench codes (0, 0), (64, 32), (127, 63), the coarse step at mid-code as the point (64, 40), "
          "cp_up_ps and cp_dn_ps over a 400 ps pulse); step response synthesised as the line delay and a first-order "
          "rise whose worst-case eye equals the lane's CTLE eye in README.md, settled at 600 mVppd times the line's "
          "DC loss and the CTLE DC gain of doc/notes/afe-design.md; no code step measured, sampler offsets zero; "
          "written by tests/cases/provisional_fits.py")


def step_response(figures):
    # A first-order rise of swing 2A after a long run gives a worst-case eye of 2A (1 - 2 exp(-UI / tau)).
    swing = SWING_PPD * LINE_DC * 10 ** (figures["ctle_dc_db"] / 20)
    tau = UI / -math.log((1 - figures["eye_mv"] * 1e-3 / swing) / 2)
    volts = []
    for k in range(int(round(STEP_LENGTH / STEP_DT)) + 1):
        x = k * STEP_DT - STEP_T0 - LINE_DELAY
        rise = 1 - math.exp(-x / tau) if x > 0 else 0.0
        volts.append(round(swing * (rise - 0.5), 7))
    return {"dt_s": STEP_DT, "t0_s": STEP_T0, "volts": volts}


def fit(corner, figures):
    low, middle, high = (round(value * 1e6, 1) for value in figures["ring"])
    lane_hz = 500e6 * (1 + figures["lane_error_pct"] / 100)
    points = [[0, 0, low], [64, 32, middle], [64, 40, round(middle * (1 + figures["coarse_pct"] / 200), 1)],
              [*figures["lane_code"], round(lane_hz, 1)], [127, 63, high]]
    points.sort(key=lambda point: 16 * point[0] + point[1])
    width_20mv, width_full = (value / 1e12 for value in figures["width_ps"])
    return {
        "corner": corner,
        "source": SOURCE,
        "ring_points": points,
        "pump_up_frac": round(figures["cp_ps"][0] / 1e12 / PUMP_PULSE, 6),
        "pump_dn_frac": round(figures["cp_ps"][1] / 1e12 / PUMP_PULSE, 6),
        "pulse_width_s": {"0.02": width_20mv, "0.2": width_full},
        "detector_delay_s": figures["delay_ps"] / 1e12,
        "code_step_s": None,
        "sampler_offsets_v": [0.0] * 10,
        "step_response": step_response(figures),
    }


def text(corner):
    fields = fit(corner, CORNERS[corner])
    lines = [f" {json.dumps(name)}: {json.dumps(value)}" for name, value in fields.items()]
    return "{\n" + ",\n".join(lines) + "\n}\n"


def main():
    for corner in CORNERS:
        (HERE / f"provisional_fit_{corner}.json").write_text(text(corner))


if __name__ == "__main__":
    main()
