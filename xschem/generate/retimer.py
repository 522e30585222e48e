#!/usr/bin/env python3
from sheet import Sheet, output_root, pin_offsets, symbol, write_file

SCRIPT = "xschem/generate/retimer.py"
L_MIN = "0.13u"

# SUB-BLOCK PINS
FLOP_PINS = [("d", "in", -80, -20), ("clk", "in", -80, 20), ("q", "out", 80, -20),
             ("vdd", "inout", 0, -60), ("vss", "inout", 0, 60)]
LATCH_PINS = [("set_n", "in", -80, -20), ("reset_n", "in", -80, 20), ("q", "out", 80, -20),
              ("vdd", "inout", 0, -60), ("vss", "inout", 0, 60)]
PIN_KIND = {"in": "ipin", "out": "opin", "inout": "iopin"}

# CAPTURE PHASES
ORDER = ["d0", "e0", "d1", "e1", "d2", "e2", "d3", "e3", "d4", "e4"]
FIRST = {"d0": 8, "e0": 8, "d1": 9, "e1": 0, "d2": 1, "e2": 2, "d3": 3, "e3": 5, "d4": 5, "e4": 6}
SECOND = {"d0": 5, "e0": 5, "d1": 6, "e1": 6, "d2": 7, "e2": 7, "d3": 7}

FLOP_SIZES = dict(p_in="0.8u", n_in="0.4u", p_pre="0.5u", n_eval="0.8u", p_out="0.8u", n_out="0.6u",
                  n_clk_out="0.4u")


def fingers(w):
    return 2 if float(w.rstrip("u")) >= 4 else 1


def nmos(s, name, at, w, drain, gate, source, body, note=None):
    s.nmos(name, at, drain, gate, source, body, w, L_MIN, ng=fingers(w), note=note)


def pmos(s, name, at, w, drain, gate, source, body, note=None):
    s.pmos(name, at, drain, gate, source, body, w, L_MIN, ng=fingers(w), note=note)


def sub_block_pins(s, pins):
    for index, (name, direction, _, _) in enumerate(pins):
        s.pin(PIN_KIND[direction], (-300, -200 + 50 * index), name)


def tspc(s, x0, y0, d, clk, out, sizes):
    """Three TSPC stages; out is the inverted held node."""
    s.heading((x0 - 40, y0 - 260), "tspc input stage", 0.3)
    pmos(s, "M1", (x0, y0 - 150), sizes["p_in"], "stack_p", d, "vdd", "vdd",
         "two PMOS in series, so twice the NMOS width")
    pmos(s, "M2", (x0, y0), sizes["p_in"], "inverted", clk, "stack_p", "vdd")
    nmos(s, "M3", (x0, y0 + 150), sizes["n_in"], "inverted", d, "vss", "vss", "half the PMOS width, small input load")

    s.heading((x0 + 360, y0 - 260), "precharge stage", 0.3)
    pmos(s, "M4", (x0 + 400, y0 - 150), sizes["p_pre"], "precharged", clk, "vdd", "vdd",
         "precharge only has to finish within half a clock")
    nmos(s, "M5", (x0 + 400, y0), sizes["n_eval"], "precharged", "inverted", "stack_n", "vss",
         "wide, so the precharged node falls before the output stage dips")
    nmos(s, "M6", (x0 + 400, y0 + 150), sizes["n_eval"], "stack_n", clk, "vss", "vss", "matches M5 in the stack")

    s.heading((x0 + 760, y0 - 260), "output stage", 0.3)
    pmos(s, "M7", (x0 + 800, y0 - 150), sizes["p_out"], out, "precharged", "vdd", "vdd",
         "single PMOS against an NMOS stack")
    nmos(s, "M8", (x0 + 800, y0), sizes["n_out"], out, "precharged", "stack_out", "vss")
    nmos(s, "M9", (x0 + 800, y0 + 150), sizes["n_clk_out"], "stack_out", clk, "vss", "vss",
         "kept narrow to limit the dip while the precharged node falls")


# FLOP
def flop():
    s = Sheet(SCRIPT)
    sub_block_pins(s, FLOP_PINS)
    tspc(s, 0, 0, "d", "clk", "held", FLOP_SIZES)
    s.heading((1160, -260), "static output", 0.3)
    pmos(s, "M10", (1200, -150), "0.8u", "q", "held", "vdd", "vdd",
         "buffers the dynamic node, which floats while clk is low")
    nmos(s, "M11", (1200, 150), "0.4u", "q", "held", "vss", "vss", "drives the next flop or one controller input")
    return s


# SR LATCH
def latch():
    s = Sheet(SCRIPT)
    sub_block_pins(s, LATCH_PINS)

    s.heading((-40, -260), "set side", 0.3)
    pmos(s, "M1", (0, -150), "0.5u", "q", "set_n", "vdd", "vdd", "set_n low forces q high (sampler decided one)")
    pmos(s, "M2", (200, -150), "0.5u", "q", "q_n", "vdd", "vdd", "small, the latch only drives one flop input")
    nmos(s, "M3", (0, 50), "0.6u", "q", "set_n", "stack_q", "vss")
    nmos(s, "M4", (0, 200), "0.6u", "stack_q", "q_n", "vss", "vss")

    s.heading((860, -260), "reset side", 0.3)
    pmos(s, "M5", (900, -150), "0.5u", "q_n", "reset_n", "vdd", "vdd")
    pmos(s, "M6", (1100, -150), "0.5u", "q_n", "q", "vdd", "vdd")
    nmos(s, "M7", (900, 50), "0.6u", "q_n", "reset_n", "stack_r", "vss")
    nmos(s, "M8", (900, 200), "0.6u", "stack_r", "q", "vss", "vss")
    return s


# RETIMER
def retimer():
    s = Sheet(SCRIPT)
    ports = []
    for i in range(5):
        ports += [("ipin", f"d{i}"), ("ipin", f"db{i}")]
    for i in range(5):
        ports += [("ipin", f"e{i}"), ("ipin", f"eb{i}")]
    ports += [("ipin", f"ph{n}") for n in range(10)] + [("ipin", "clk_word")]
    ports += [("opin", f"data{n}") for n in range(10)] + [("opin", f"edge{n}") for n in range(10)]
    ports += [("iopin", "vdd"), ("iopin", "vss")]
    for k, (kind, net) in enumerate(ports):
        s.pin(kind, (-700 - 250 * (k // 26), -1000 + 40 * (k % 26)), net)

    flop_at, latch_at = pin_offsets(FLOP_PINS), pin_offsets(LATCH_PINS)

    def flop_instance(name, at, d, clk, q):
        s.instance("tatrec_retimer_flop.sym", name, at, dict(d=d, clk=clk, q=q, vdd="vdd", vss="vss"), flop_at)

    s.heading((-60, -1180), "sr latches")
    s.heading((340, -1180), "first capture, sampler phase plus 6 to 8")
    s.heading((740, -1180), "second capture, ph5 to ph7")
    s.heading((1140, -1180), "word half, clk_word falling")
    s.heading((1540, -1180), "output bank")
    for row, tag in enumerate(ORDER):
        y = -1000 + 220 * row
        kind, index = tag[0], int(tag[1])
        s.instance("tatrec_retimer_latch.sym", f"xlatch_{tag}", (0, y),
                   dict(set_n=f"{kind}b{index}", reset_n=f"{kind}{index}", q=f"held_{tag}", vdd="vdd", vss="vss"),
                   latch_at)
        flop_instance(f"xfirst_{tag}", (400, y), f"held_{tag}", f"ph{FIRST[tag]}", f"first_{tag}")
        final = f"first_{tag}"
        if tag in SECOND:
            final = f"second_{tag}"
            flop_instance(f"xsecond_{tag}", (800, y), f"first_{tag}", f"ph{SECOND[tag]}", final)
        flop_instance(f"xolder_{tag}", (1200, y), final, "word_inverted", f"older_{tag}")
        name = "data" if kind == "d" else "edge"
        flop_instance(f"xout_{name}{index}", (1600, y - 60), f"older_{tag}", "word_delayed", f"{name}{index}")
        flop_instance(f"xout_{name}{index + 5}", (2000, y - 60), final, "word_delayed", f"{name}{index + 5}")
    s.text((740, 420), "No second capture for e3, d4 and e4, whose first capture already falls on ph5 or ph6.", 0.25)

    s.heading((2400, -1180), "word clock buffer")
    pmos(s, "M1", (2400, -1000), "4u", "word_inverted", "clk_word", "vdd", "vdd",
         "drives ten flop clocks and the second inverter, about 80 fF")
    nmos(s, "M2", (2400, -800), "2u", "word_inverted", "clk_word", "vss", "vss")
    pmos(s, "M3", (2700, -1000), "8u", "word_delayed", "word_inverted", "vdd", "vdd",
         "drives twenty flop clocks and the wire, about 130 fF")
    nmos(s, "M4", (2700, -800), "4u", "word_delayed", "word_inverted", "vss", "vss")
    s.wire("Cw1", (2400, -550), "word_inverted", "vss", "15f", note="wire estimate, 75 um at 0.2 fF/um")
    s.wire("Cw2", (2700, -550), "word_delayed", "vss", "30f", note="wire estimate, 150 um at 0.2 fF/um")

    s.heading((2400, -350), "phase wires")
    for n in range(10):
        s.wire(f"Cw{n + 3}", (2400 + 200 * (n % 5), -200 + 250 * (n // 5)), f"ph{n}", "vss", "10f",
               note="wire estimate, 50 um at 0.2 fF/um" if n == 0 else None)
    return s


# WORD CLOCK DIVIDER
def div2():
    s = Sheet(SCRIPT)
    s.pins((-300, -200), [("ipin", "clk"), ("opin", "clk_word"), ("iopin", "vdd"), ("iopin", "vss")], step=50)
    tspc(s, 0, 0, "clk_word", "clk", "state", FLOP_SIZES)
    s.text((-40, 300), "The input is taken from clk_word rather than the TSPC output, which puts two inverter delays "
                       "of hold margin inside the loop.", 0.25)

    s.heading((1160, -260), "output driver", 0.3)
    pmos(s, "M10", (1200, -150), "1.2u", "state_inverted", "state", "vdd", "vdd", "a third of the final stage")
    nmos(s, "M11", (1200, 150), "0.6u", "state_inverted", "state", "vss", "vss")
    pmos(s, "M12", (1500, -150), "4u", "clk_word", "state_inverted", "vdd", "vdd",
         "drives the retimer, a controller input and the wire")
    nmos(s, "M13", (1500, 150), "2u", "clk_word", "state_inverted", "vss", "vss")
    s.wire("Cw1", (1900, 0), "clk_word", "vss", "40f", note="wire estimate, 200 um at 0.2 fF/um")
    return s


if __name__ == "__main__":
    root = output_root("Writes the retimer and divider schematics and the retimer sub-block symbols.")
    flop().write(root, "xschem/tatrec_retimer_flop.sch")
    write_file(root, "xschem/tatrec_retimer_flop.sym", symbol(SCRIPT, FLOP_PINS, 60, 40))
    latch().write(root, "xschem/tatrec_retimer_latch.sch")
    write_file(root, "xschem/tatrec_retimer_latch.sym", symbol(SCRIPT, LATCH_PINS, 60, 40))
    retimer().write(root, "xschem/tatrec_retimer.sch")
    div2().write(root, "xschem/tatrec_div2.sch")
