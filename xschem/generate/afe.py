#!/usr/bin/env python3
from sheet import Sheet, output_root

SCRIPT = "xschem/generate/afe.py"


def term():
    s = Sheet(SCRIPT)
    s.pins((-600, -300), [("ipin", "inp"), ("ipin", "inn"), ("opin", "outp"), ("opin", "outn"), ("ipin", "cal_zero"),
                          ("iopin", "vdd"), ("iopin", "vss")])

    s.heading((-100, -500), "termination")
    s.resistor("rppd", "R1", (0, -400), "inp", "centre", "4e-6", "0.5e-6",
               note="minimum length keeps the contact share high, which halves the corner spread")
    s.resistor("rppd", "R2", (0, -200), "centre", "inn", "4e-6", "0.5e-6", note="50 ohm leg")
    s.mim("C1", (300, -300), "centre", "vss", "30e-6", "30e-6", m=4,
          note="5.4 pF common-mode decoupling, also the quiet reference of the zero")

    s.heading((700, -500), "series gates")
    s.nmos("M1", (800, -400), "inp", "zero_b", "outp", "vss", "10u", "0.13u", ng=2,
           note="barely on with the line at 0.7 V at ss_cold, where more width adds more load than it conducts")
    s.pmos("M2", (1200, -400), "inp", "zero", "outp", "vdd", "160u", "0.13u", ng=16,
           note="carries the signal at ss_cold; 100 um lost 0.57 dB from the line at 0.7 V, 160 um loses 0.36 dB")
    s.nmos("M3", (800, 0), "inn", "zero_b", "outn", "vss", "10u", "0.13u", ng=2)
    s.pmos("M4", (1200, 0), "inn", "zero", "outn", "vdd", "160u", "0.13u", ng=16)

    s.heading((1700, -500), "shunt gates to the centre tap")
    s.nmos("M5", (1800, -400), "outp", "zero", "centre", "vss", "4u", "0.13u")
    s.pmos("M6", (2200, -400), "outp", "zero_b", "centre", "vdd", "8u", "0.13u",
           note="settles the zero in 2.8 ns at ss_cold, against 4.0 ns for 4 um and 7.7 ns for 2 um,"
                " at 0.01 dB more loss")
    s.nmos("M7", (1800, 0), "outn", "zero", "centre", "vss", "4u", "0.13u")
    s.pmos("M8", (2200, 0), "outn", "zero_b", "centre", "vdd", "8u", "0.13u")

    s.heading((2700, -500), "gate drive")
    s.pmos("M9", (2800, -400), "zero_b", "cal_zero", "vdd", "vdd", "4u", "0.13u")
    s.nmos("M10", (2800, -150), "zero_b", "cal_zero", "vss", "vss", "2u", "0.13u",
           note="one line drives both sides, so the differential signal coupled into it cancels")
    s.pmos("M11", (3200, -400), "zero", "zero_b", "vdd", "vdd", "12u", "0.13u",
           note="drives the 320 um of series PMOS gate")
    s.nmos("M12", (3200, -150), "zero", "zero_b", "vss", "vss", "6u", "0.13u")
    return s


def bias():
    s = Sheet(SCRIPT)
    s.pins((-600, -300), [("opin", "vbn"), ("opin", "iref_dac"), ("iopin", "vdd"), ("iopin", "vss")])

    s.heading((-600, -500), "bandgap core, current mode")
    s.pmos("MP1", (0, -350), "vbe_one", "gate_p", "vdd", "vdd", "2u", "2u", m=4,
           note="4.8 uA a branch, at the density of the amplifier loads so that gate_p sits where mirror_p does")
    s.pmos("MP2", (400, -350), "vbe_eight", "gate_p", "vdd", "vdd", "2u", "2u", m=4)
    s.pnp("Q1", (0, -50), "vbe_one", "vss", "vss", "2e-6", "2e-6",
          note="substrate PNP, 0.80 V at -20 C leaves 0.34 V for MP1 at 1.14 V")
    s.resistor("rppd", "R1", (420, -150), "vbe_eight", "emitter_eight", "1e-6", "126e-6",
               note="33 kohm, delta Vbe of 8 to 1 across it; its length holds the drift within 3 % from -20 to 110 C")
    s.pnp("Q2", (400, 50), "emitter_eight", "vss", "vss", "2e-6", "2e-6", m=8, note="8 to 1 area ratio")
    s.resistor("rppd", "R2", (-200, -150), "vbe_one", "vss", "1e-6", "810e-6",
               note="Vbe over 6.4 R1, the same material, so the branch goes as 1/R of rppd alone")
    s.resistor("rppd", "R3", (700, -150), "vbe_eight", "vss", "1e-6", "810e-6")

    s.heading((1000, -500), "amplifier")
    s.nmos("MN1", (1100, -100), "gate_p", "vbe_one", "tail", "vss", "2u", "2u", m=9,
           note="NMOS pair at Vbe; 9 to 8 fingers give 4 to 6 mV of offset, so gate_p falls"
                " while both branches run on their resistors alone")
    s.nmos("MN2", (1400, -100), "mirror_p", "vbe_eight", "tail", "vss", "2u", "2u", m=8)
    s.pmos("MP3", (1400, -350), "mirror_p", "mirror_p", "vdd", "vdd", "2u", "2u")
    s.pmos("MP4", (1100, -350), "gate_p", "mirror_p", "vdd", "vdd", "2u", "2u",
           note="vbe_eight drives the output through the mirror, as the eight-emitter side has the larger gain")
    s.nmos("MN3", (1250, 150), "tail", "vbn", "vss", "vss", "1u", "1u",
           note="2.4 uA from the CTLE reference, which needs no start-up, so the amplifier runs before the core does")
    s.mim("C1", (1700, -100), "vdd", "gate_p", "30e-6", "30e-6", note="1.4 pF, the dominant pole on gate_p")

    s.heading((-600, 400), "start-up")
    s.pmos("MP7", (0, 550), "vbe_ref", "gate_p", "vdd", "vdd", "1u", "2u", note="an eighth of a core branch")
    s.pnp("Q3", (0, 850), "vbe_ref", "vss", "vss", "2e-6", "2e-6", m=8,
          note="eight emitters at an eighth of the branch, so vbe_one passes vbe_ref once Q1 carries 1/64 of"
               " its branch, which it never does in the resistor-only state; 58 to 111 mV under vbe_one in operation")
    s.pmos("MP8", (400, 550), "sense_diode", "sense_diode", "vdd", "vdd", "2u", "2u")
    s.pmos("MP9", (700, 550), "running", "sense_diode", "vdd", "vdd", "2u", "2u")
    s.nmos("MN9", (400, 800), "sense_diode", "vbe_one", "sense_tail", "vss", "2u", "2u",
           note="2 um squares keep the offset to a few mV, well inside that margin")
    s.nmos("MN10", (700, 800), "running", "vbe_ref", "sense_tail", "vss", "2u", "2u")
    s.nmos("MN11", (550, 1050), "sense_tail", "vbn", "vss", "vss", "1u", "4u", note="0.4 to 0.65 uA from vbn")
    s.nmos("MN12", (1000, 850), "running", "vbn", "vss", "vss", "0.3u", "5u",
           note="0.1 to 0.25 uA, so running reads low while the comparator has no input at power-up")
    s.pmos("M5", (1300, 550), "start", "running", "vdd", "vdd", "1u", "1u",
           note="an inverter, as running falls only to the comparator's tail (0.28 V at tt) in the"
                " resistor-only state, which a weak pull-up loses to M6")
    s.nmos("M6", (1300, 850), "start", "running", "vss", "vss", "1u", "1u")
    s.nmos("M7", (1600, 700), "gate_p", "start", "vss", "vss", "0.3u", "2u",
           note="pulls gate_p down until Q1 conducts, against up to 2.4 uA from MP4")

    s.heading((2700, -500), "DAC reference")
    s.pmos("MP6", (2800, -350), "out_high", "gate_p", "vdd", "vdd", "2u", "2u", m=17,
           note="4.25 branches, 22.1 uA at tt")
    s.nmos("MN5", (2800, -50), "out_high", "out_high", "out_low", "vss", "2u", "2u", m=4,
           note="stacked diode, so MN8 holds out_mid at the level of out_low")
    s.nmos("MN6", (2800, 200), "out_low", "out_low", "vss", "vss", "2u", "2u", m=4)
    s.nmos("MN8", (3150, -50), "iref_dac", "out_high", "out_mid", "vss", "2u", "2u", m=4,
           note="cascode, as the DAC diode sits anywhere from 0.62 to 0.85 V over the corners")
    s.nmos("MN7", (3150, 200), "out_mid", "out_low", "vss", "vss", "2u", "2u", m=4)

    s.heading((3500, -500), "CTLE tail reference")
    s.resistor("rppd", "R4", (3620, -250), "vdd", "vbn", "1e-6", "72e-6",
               note="sets about 48 uA from vdd - vgs, so the tail current tracks the rppd loads")
    s.nmos("M8", (3600, 0), "vbn", "vbn", "vss", "vss", "20u", "1u", note="CTLE tail unit, same w and l as the tails")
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
