#!/usr/bin/env python3
from sheet import Sheet, output_root

SCRIPT = "xschem/generate/afe.py"


def term():
    s = Sheet(SCRIPT)
    s.pins((-400, -100), [("ipin", "inp"), ("ipin", "inn"), ("iopin", "vss")])
    s.resistor("rppd", "R1", (0, -150), "inp", "centre", "4e-6", "0.5e-6",
               note="minimum length keeps the contact share high, which halves the corner spread")
    s.resistor("rppd", "R2", (0, 50), "centre", "inn", "4e-6", "0.5e-6", note="50 ohm leg")
    s.mim("C1", (300, -50), "centre", "vss", "30e-6", "30e-6", m=4, note="5.4 pF common-mode decoupling")
    return s


def bias():
    s = Sheet(SCRIPT)
    s.pins((-600, -300), [("opin", "vbn"), ("opin", "iref_dac"), ("iopin", "vdd"), ("iopin", "vss")])

    s.heading((-600, -400), "constant gm core")
    s.pmos("M3", (0, -250), "core_n", "core_p", "vdd", "vdd", "4u", "2u")
    s.pmos("M4", (300, -250), "core_p", "core_p", "vdd", "vdd", "4u", "2u",
           note="long devices for low output conductance")
    s.nmos("M1", (0, 0), "core_n", "core_n", "vss", "vss", "2u", "2u", note="about 10 uA per branch")
    s.nmos("M2", (300, 0), "core_p", "core_n", "core_source", "vss", "2u", "2u", m=4, note="4 to 1 area ratio")
    s.resistor("rppd", "R1", (320, 200), "core_source", "vss", "1e-6", "47.5e-6",
               note="12.4 kohm sets 20 uA at iref_dac")

    s.heading((600, -400), "start-up")
    s.pmos("M5", (700, -250), "start", "vss", "vdd", "vdd", "0.15u", "10u",
           note="weak pull-up, under 1 uA once running")
    s.nmos("M6", (700, 0), "start", "core_n", "vss", "vss", "1u", "1u", note="overpowers M5 once core_n rises")
    s.nmos("M7", (1000, 0), "core_p", "start", "core_n", "vss", "1u", "1u",
           note="pulls core_p down while the core is off")

    s.heading((1300, -400), "CTLE tail reference")
    s.resistor("rppd", "R2", (1420, -250), "vdd", "vbn", "1e-6", "72e-6",
               note="sets about 48 uA from vdd - vgs, so the tail current tracks the rppd loads")
    s.nmos("M8", (1400, 0), "vbn", "vbn", "vss", "vss", "20u", "1u", note="CTLE tail unit, same w and l as the tails")

    s.heading((1800, -400), "DAC reference")
    s.nmos("M9", (1850, 0), "iref_dac", "core_n", "vss", "vss", "2u", "2u", m=2,
           note="two core units, 20 uA into the DAC diode")
    return s


def ctle():
    s = Sheet(SCRIPT)
    s.pins((-700, -300), [("ipin", "inp"), ("ipin", "inn"), ("opin", "outp"), ("opin", "outn"), ("ipin", "boost0"),
                          ("ipin", "boost1"), ("ipin", "vbn"), ("iopin", "vdd"), ("iopin", "vss")])

    s.heading((-100, -500), "loads and input pair")
    s.resistor("rppd", "R1", (0, -400), "vdd", "outn", "8e-6", "11.8e-6",
               note="400 ohm puts the output near 0.8 V, large for matching")
    s.resistor("rppd", "R2", (400, -400), "vdd", "outp", "8e-6", "11.8e-6")
    s.nmos("M1", (-20, -200), "outn", "inp", "source_p", "vss", "100u", "0.2u", ng=10,
           note="0.2 um because the kit's length mismatch does not shrink with width")
    s.nmos("M2", (380, -200), "outp", "inn", "source_n", "vss", "100u", "0.2u", ng=10)

    s.heading((-100, -20), "split tails")
    s.nmos("M3", (-20, 100), "source_p", "vbn", "vss", "vss", "20u", "1u", m=19, note="19 bias units, about 0.9 mA")
    s.nmos("M4", (380, 100), "source_n", "vbn", "vss", "vss", "20u", "1u", m=19)

    s.heading((700, -500), "degeneration")
    s.resistor("rppd", "R3", (800, -400), "source_p", "source_n", "1e-6", "2.6e-6",
               note="750 ohm sets the low-frequency gain")
    s.mim("C1", (800, -200), "source_p", "switch0_p", "16.5e-6", "16.5e-6")
    s.nmos("M5", (780, 0), "switch0_p", "boost0", "switch0_n", "vss", "12u", "0.13u",
           note="series switch, about 50 ohm on")
    s.mim("C2", (800, 200), "source_n", "switch0_n", "16.5e-6", "16.5e-6", note="two in series, 0.2 pF")
    s.resistor("rhigh", "R4", (1000, -150), "switch0_p", "vss", "0.5e-6", "5e-6",
               note="bleeds the switch nodes to vss so the switch sees full gate drive")
    s.resistor("rhigh", "R5", (1000, 150), "switch0_n", "vss", "0.5e-6", "5e-6")
    s.mim("C3", (1700, -200), "source_p", "switch1_p", "16.5e-6", "16.5e-6", m=2)
    s.nmos("M6", (1680, 0), "switch1_p", "boost1", "switch1_n", "vss", "12u", "0.13u", m=2)
    s.mim("C4", (1700, 200), "source_n", "switch1_n", "16.5e-6", "16.5e-6", m=2, note="twice the boost0 segment")
    s.resistor("rhigh", "R6", (1900, -150), "switch1_p", "vss", "0.5e-6", "5e-6")
    s.resistor("rhigh", "R7", (1900, 150), "switch1_n", "vss", "0.5e-6", "5e-6")
    return s


if __name__ == "__main__":
    root = output_root("Writes the AFE leaf schematics.")
    term().write(root, "xschem/tatrec_term.sch")
    bias().write(root, "xschem/tatrec_bias.sch")
    ctle().write(root, "xschem/tatrec_ctle.sch")
