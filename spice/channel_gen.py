#!/usr/bin/env python3
import pathlib

import numpy as np

# LINE, PER LEG IN ODD MODE
IMPEDANCE = 50.0  # ohm
LENGTH = 0.30  # m, board and flex together
DELAY_PER_M = 6.6e-9  # s/m
R_DC_PER_M = 20.0  # ohm/m
R_SKIN_PER_M = 411.0  # ohm/m at 1 GHz, rising as sqrt(f)
LOSS_TANGENT = 0.02
PAD_CAPACITANCE = 200e-15  # F, pad and ESD on every pin

# LADDER
SECTIONS = 3
CORNERS = (5e6, 30e6, 200e6, 1.2e9, 8e9)  # Hz, one R-L and one R-C branch each
FIT_BAND = (1e6, 20e9)  # Hz
FIT_POINTS = 300
FIT_PASSES = 12

OUTPUT = pathlib.Path(__file__).with_name("tatrec_channel.sp")


def line_loss(freq):
    resistance = (R_DC_PER_M + R_SKIN_PER_M * np.sqrt(freq / 1e9)) * LENGTH
    conductor = resistance / (2 * IMPEDANCE)
    dielectric = np.pi * freq * DELAY_PER_M * LENGTH * LOSS_TANGENT
    return conductor + dielectric


def branch_impedance(freq, resistance, corner):
    ratio = 1j * freq[:, None] / np.asarray(corner)
    return (np.asarray(resistance) * ratio / (1 + ratio)).sum(axis=1)


def transmission(abcd):
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    return 2 / (a + b / IMPEDANCE + c * IMPEDANCE + d)


def ladder_elements(freq, resistance):
    # Every series R-L branch has a shunt R-C twin scaled by 1/Z0^2, so skin and dielectric
    # loss are each split evenly between them. This keeps every section matched to 50 ohm,
    # which is why the ladder carries no L or C of its own and all the delay sits in Tdelay.
    series = (R_DC_PER_M * LENGTH + branch_impedance(freq, resistance, CORNERS)) / SECTIONS
    shunt = branch_impedance(freq, resistance, CORNERS) / IMPEDANCE**2 / SECTIONS
    elements = [("shunt", shunt / 2)]
    for section in range(SECTIONS):
        elements.append(("series", series))
        elements.append(("shunt", shunt / 2 if section == SECTIONS - 1 else shunt))
    return elements


def channel_elements(freq, resistance):
    pad = 2j * np.pi * freq * PAD_CAPACITANCE
    delay = 2j * np.pi * freq * DELAY_PER_M * LENGTH
    line = np.zeros((len(freq), 2, 2), dtype=complex)
    line[:, 0, 0] = line[:, 1, 1] = np.cosh(delay)
    line[:, 0, 1] = IMPEDANCE * np.sinh(delay)
    line[:, 1, 0] = np.sinh(delay) / IMPEDANCE
    return [("shunt", pad)] + ladder_elements(freq, resistance) + [("matrix", line), ("shunt", pad)]


def cascade(freq, elements):
    total = np.broadcast_to(np.eye(2, dtype=complex), (len(freq), 2, 2))
    for kind, value in elements:
        if kind == "matrix":
            step = value
        else:
            step = np.broadcast_to(np.eye(2, dtype=complex), (len(freq), 2, 2)).copy()
            if kind == "series":
                step[:, 0, 1] = value
            else:
                step[:, 1, 0] = value
        total = total @ step
    return total


def fit_branches():
    freq = np.geomspace(*FIT_BAND, FIT_POINTS)
    ratio = (freq[:, None] / np.asarray(CORNERS)) ** 2
    basis = ratio / (1 + ratio)
    goal = line_loss(freq)
    target = IMPEDANCE * (goal - R_DC_PER_M * LENGTH / (2 * IMPEDANCE))

    # The lumped sections add a small second-order loss. The target is corrected by the
    # ladder's own response and refitted until the two agree.
    for _ in range(FIT_PASSES):
        resistance = np.linalg.lstsq(basis / target[:, None], np.ones_like(freq), rcond=None)[0]
        if np.any(resistance <= 0):
            raise SystemExit("channel_gen: branch fit gave a non-positive resistance")
        ladder = cascade(freq, ladder_elements(freq, resistance))
        target *= goal / -np.log(np.abs(transmission(ladder)))
    return resistance


def number(value):
    return f"{value:.5g}"


def leg_lines(resistance):
    lines = [".subckt tatrec_channel_leg in out"]
    tau = [1 / (2 * np.pi * corner) for corner in CORNERS]

    for group in range(SECTIONS + 1):
        node = "in" if group == 0 else f"line{group}"
        split = 2 * SECTIONS if group in (0, SECTIONS) else SECTIONS
        lines.append(f"* shunt group {group}")
        for index, (value, constant) in enumerate(zip(resistance, tau), start=1):
            branch = f"shunt{group}_{index}"
            lines.append(f"Rshunt{group}_{index} {node} {branch} {number(split * IMPEDANCE**2 / value)}")
            lines.append(f"Cshunt{group}_{index} {branch} 0 {number(value * constant / (split * IMPEDANCE**2))}")

    for section in range(1, SECTIONS + 1):
        start = "in" if section == 1 else f"line{section - 1}"
        nodes = [f"series{section}_{index}" for index in range(1, len(CORNERS) + 1)] + [f"line{section}"]
        lines.append(f"* series section {section}")
        lines.append(f"Rdc{section} {start} {nodes[0]} {number(R_DC_PER_M * LENGTH / SECTIONS)}")
        for index, (value, constant) in enumerate(zip(resistance, tau), start=1):
            left, right = nodes[index - 1], nodes[index]
            lines.append(f"Rseries{section}_{index} {left} {right} {number(value / SECTIONS)}")
            lines.append(f"Lseries{section}_{index} {left} {right} {number(value * constant / SECTIONS)}")

    lines.append("* lossless delay")
    delay = DELAY_PER_M * LENGTH
    lines.append(f"Tdelay line{SECTIONS} 0 out 0 z0={number(IMPEDANCE)} td={number(delay)} rel=10")
    lines.append(".ends tatrec_channel_leg")
    return lines


def netlist(resistance):
    lines = [
        "* Generated by spice/channel_gen.py, do not edit by hand.",
        "* Rerun python3 spice/channel_gen.py after changing its constants.",
        "",
        ".subckt tatrec_channel inp inn outp outn",
    ]
    for pin in ("inp", "inn", "outp", "outn"):
        lines.append(f"Cpad_{pin} {pin} 0 {number(PAD_CAPACITANCE)}")
    lines += [
        "Xleg_p inp outp tatrec_channel_leg",
        "Xleg_n inn outn tatrec_channel_leg",
        ".ends tatrec_channel",
        "",
    ]
    lines += leg_lines(resistance)
    return "\n".join(lines) + "\n"


def main():
    resistance = fit_branches()
    OUTPUT.write_text(netlist(resistance))

    freq = np.array([1.0, 1.25e9])
    loss = -20 * np.log10(np.abs(transmission(cascade(freq, channel_elements(freq, resistance)))))
    print(f"wrote {OUTPUT.name}: loss {loss[0]:.2f} dB at DC, {loss[1]:.2f} dB at 1.25 GHz")


if __name__ == "__main__":
    main()
