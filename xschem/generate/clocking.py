#!/usr/bin/env python3
from sheet import Grid, Sheet, output_root

SCRIPT = "xschem/generate/clocking.py"
L_MIN = "0.13u"


def new_sheet(ports, columns):
    sheet = Sheet(SCRIPT)
    sheet.pins((-400, -300), ports)
    return sheet, Grid(sheet, columns)


# STATIC GATES
def inv(s, g, name, a, y, wn="0.3u", wp="0.6u", note=None):
    s.pmos(f"M{name}p", g.next(), y, a, "vdd", "vdd", wp, L_MIN, note=note)
    s.nmos(f"M{name}n", g.next(), y, a, "vss", "vss", wn, L_MIN)


def nand(s, g, name, inputs, y, wn="0.6u", wp="0.6u", note=None):
    for i, a in enumerate(inputs):
        s.pmos(f"M{name}p{i}", g.next(), y, a, "vdd", "vdd", wp, L_MIN, note=note if i == 0 else None)
    below = "vss"
    for i, a in enumerate(reversed(inputs)):
        node = y if i == len(inputs) - 1 else f"{name.lower()}_s{i}"
        s.nmos(f"M{name}n{i}", g.next(), node, a, below, "vss", wn, L_MIN)
        below = node


def nor(s, g, name, inputs, y, wn="0.3u", wp="1.2u", note=None):
    above = "vdd"
    for i, a in enumerate(inputs):
        node = y if i == len(inputs) - 1 else f"{name.lower()}_s{i}"
        s.pmos(f"M{name}p{i}", g.next(), node, a, above, "vdd", wp, L_MIN, note=note if i == 0 else None)
        above = node
    for i, a in enumerate(inputs):
        s.nmos(f"M{name}n{i}", g.next(), y, a, "vss", "vss", wn, L_MIN)


def aoi21(s, g, name, a, b, c, y, note=None):
    """y = not(a.b + c)"""
    upper, lower = f"{name.lower()}_p", f"{name.lower()}_n"
    s.pmos(f"M{name}pa", g.next(), upper, a, "vdd", "vdd", "1.2u", L_MIN, note=note)
    s.pmos(f"M{name}pb", g.next(), upper, b, "vdd", "vdd", "1.2u", L_MIN)
    s.pmos(f"M{name}pc", g.next(), y, c, upper, "vdd", "1.2u", L_MIN)
    s.nmos(f"M{name}na", g.next(), y, a, lower, "vss", "0.6u", L_MIN)
    s.nmos(f"M{name}nb", g.next(), lower, b, "vss", "vss", "0.6u", L_MIN)
    s.nmos(f"M{name}nc", g.next(), y, c, "vss", "vss", "0.3u", L_MIN)


def oai21(s, g, name, a, b, c, y, note=None):
    """y = not((a + b).c)"""
    upper, lower = f"{name.lower()}_p", f"{name.lower()}_n"
    s.pmos(f"M{name}pa", g.next(), upper, a, "vdd", "vdd", "1.2u", L_MIN, note=note)
    s.pmos(f"M{name}pb", g.next(), y, b, upper, "vdd", "1.2u", L_MIN)
    s.pmos(f"M{name}pc", g.next(), y, c, "vdd", "vdd", "0.6u", L_MIN)
    s.nmos(f"M{name}na", g.next(), y, a, lower, "vss", "0.6u", L_MIN)
    s.nmos(f"M{name}nb", g.next(), y, b, lower, "vss", "0.6u", L_MIN)
    s.nmos(f"M{name}nc", g.next(), lower, c, "vss", "vss", "0.6u", L_MIN)


def first(index, words):
    return words if index == 0 else None


# IDAC
UNIT_W, UNIT_L = "0.5u", "2.0u"  # PMOS current unit, shared with the pump


def idac():
    ports = ([("iopin", "iref")] + [("ipin", f"coarse{i}") for i in range(7)]
             + [("ipin", f"fine{i}") for i in range(6)]
             + [("iopin", "ctl"), ("opin", "vbp"), ("opin", "vbn"), ("iopin", "vdd"), ("iopin", "vss")])
    s, g = new_sheet(ports, 8)

    g.band("reference")
    s.pmos("MREF", g.next(), "iref", "iref", "vdd", "vdd", UNIT_W, UNIT_L, m=100,
           note="100 units take iref, unit is iref/100")
    s.resistor("rppd", "R1", g.next(), "iref", "vbp", "1e-6", "8e-6",
               note="2 kohm with the gate bank filters the bias line")
    s.pmos("MVBN", g.next(), "vbn", "vbp", "vdd", "vdd", UNIT_W, UNIT_L, m=36, note="36 units, one pump unit")
    s.nmos("MNREF", g.next(), "vbn", "vbn", "vss", "vss", "1.0u", "2.0u", m=4, note="DN units copy this 1:1")

    g.band("offset")
    s.pmos("MOFF", g.next(), "ctl", "vbp", "vdd", "vdd", UNIT_W, UNIT_L, m=768,
           note="48 coarse units, keeps the LSB below 1 %")

    g.band("fine bits")
    for i in range(6):
        s.pmos(f"MF{i}", g.next(), f"nf{i}", "vbp", "vdd", "vdd", UNIT_W, UNIT_L, m=2 ** i, note=first(i, "fine unit"))
        inv(s, g, f"IF{i}", f"fine{i}", f"fine{i}b")
        s.pmos(f"MSF{i}", g.next(), "ctl", f"fine{i}b", f"nf{i}", "vdd", "0.3u", L_MIN,
               note=first(i, "PMOS switch, source near 0.75 V"))

    g.band("coarse binary bits")
    for i in range(4):
        s.pmos(f"MC{i}", g.next(), f"nc{i}", "vbp", "vdd", "vdd", UNIT_W, UNIT_L, m=16 * 2 ** i,
               note=first(i, "coarse unit, 16 fine units"))
        inv(s, g, f"IC{i}", f"coarse{i}", f"coarse{i}b")
        s.pmos(f"MSC{i}", g.next(), "ctl", f"coarse{i}b", f"nc{i}", "vdd", "1u", L_MIN, m=max(1, 2 ** i // 4),
               note=first(i, "switch scaled with current"))

    g.band("coarse thermometer segments")
    for j in range(1, 8):
        s.pmos(f"MT{j}", g.next(), f"nt{j}", "vbp", "vdd", "vdd", UNIT_W, UNIT_L, m=256,
               note=first(j - 1, "16 coarse units"))
        s.pmos(f"MST{j}", g.next(), "ctl", f"therm{j}b", f"nt{j}", "vdd", "1u", L_MIN, m=4,
               note=first(j - 1, "below 50 mV drop at 56 uA, ss"))

    g.band("thermometer decoder")
    nor(s, g, "D1", ["coarse4", "coarse5", "coarse6"], "therm1b", note="at least one")
    nor(s, g, "D2", ["coarse5", "coarse6"], "therm2b", note="at least two")
    aoi21(s, g, "D3", "coarse5", "coarse4", "coarse6", "therm3b", note="at least three")
    inv(s, g, "D4", "coarse6", "therm4b", note="at least four")
    oai21(s, g, "D5", "coarse4", "coarse5", "coarse6", "therm5b", note="at least five")
    nand(s, g, "D6", ["coarse6", "coarse5"], "therm6b", note="at least six")
    nand(s, g, "D7", ["coarse6", "coarse5", "coarse4"], "therm7b", note="all seven")
    return s


# CHARGE PUMP
def cp():
    ports = ([("ipin", f"up{k}") for k in range(5)] + [("ipin", f"dn{k}") for k in range(5)]
             + [("ipin", "cp_en"), ("ipin", "vbp"), ("ipin", "vbn"), ("iopin", "ctl"), ("iopin", "vdd"),
                ("iopin", "vss")])
    s, g = new_sheet(ports, 8)

    for k in range(5):
        g.band(f"up unit {k}")
        nand(s, g, f"GU{k}", [f"up{k}", "cp_en"], f"upb{k}", note=first(k, "gate with enable"))
        inv(s, g, f"IU{k}", f"upb{k}", f"upon{k}")
        s.pmos(f"MU{k}", g.next(), f"xu{k}", "vbp", "vdd", "vdd", UNIT_W, UNIT_L, m=36,
               note=first(k, "36 DAC units, 2 % of the ring current at mid-code"))
        s.pmos(f"MUS{k}", g.next(), "ctl", f"upb{k}", f"xu{k}", "vdd", "0.3u", L_MIN, note=first(k, "steers into ctl"))
        s.pmos(f"MUD{k}", g.next(), f"xu{k}", f"upon{k}", "vss", "vdd", "0.3u", L_MIN,
               note=first(k, "dump holds xu near ctl"))

    for k in range(5):
        g.band(f"down unit {k}")
        nand(s, g, f"GD{k}", [f"dn{k}", "cp_en"], f"dnb{k}", note=first(k, "gate with enable"))
        inv(s, g, f"ID{k}", f"dnb{k}", f"dnon{k}")
        s.nmos(f"MD{k}", g.next(), f"yd{k}", "vbn", "vss", "vss", "1.0u", "2.0u", m=4,
               note=first(k, "copies the vbn diode 1:1"))
        s.nmos(f"MDS{k}", g.next(), "ctl", f"dnon{k}", f"yd{k}", "vss", "0.3u", L_MIN,
               note=first(k, "steers out of ctl"))
        s.nmos(f"MDD{k}", g.next(), "vdd", f"dnb{k}", f"yd{k}", "vss", "0.3u", L_MIN,
               note=first(k, "follower dump holds yd near ctl"))
    return s


# RING
STARVE_N = ("1u", "0.3u")  # w and l of one NMOS starve unit
STARVE_P = ("2u", "0.3u")  # w and l of one PMOS starve unit


def ring():
    ports = ([("iopin", "ctl"), ("ipin", "ring_en")] + [("opin", f"r{n}") for n in range(10)]
             + [("iopin", "vdd"), ("iopin", "vss")])
    s, g = new_sheet(ports, 8)
    true = [f"r{(6 * k) % 10}" for k in range(5)]
    complement = [f"r{(6 * k + 5) % 10}" for k in range(5)]

    g.band("control and enable")
    s.nmos("MD", g.next(), "ctl", "ctl", "vss", "vss", *STARVE_N, m=25, note="diode takes DAC and CP current")
    s.nmos("MM", g.next(), "rbp", "ctl", "vss", "vss", *STARVE_N, m=4, note="copies stage current to PMOS side")
    s.pmos("MPD", g.next(), "rbp", "rbp", "vdd", "vdd", *STARVE_P, m=4, note="PMOS starve reference")
    s.pmos("MEI", g.next(), "enb", "ring_en", "vdd", "vdd", "0.3u", L_MIN, note="enable inverter")
    s.nmos("MEN", g.next(), "enb", "ring_en", "vss", "vss", "0.15u", L_MIN)

    for k in range(5):
        g.band(f"stage {k}")
        for side, outputs in (("p", true), ("n", complement)):
            out, previous = outputs[k], outputs[k - 1]
            high, low = f"h{k}{side}", f"l{k}{side}"
            lead = k == 0 and side == "p"
            s.pmos(f"MPS{k}{side}", g.next(), high, "rbp", "vdd", "vdd", *STARVE_P, m=4,
                   note="starve, matches NMOS side" if lead else None)
            s.pmos(f"MP{k}{side}", g.next(), out, previous, high, "vdd", "2u", L_MIN,
                   note="inverter, starve devices set the edge" if lead else None)
            s.nmos(f"MN{k}{side}", g.next(), out, previous, low, "vss", "1u", L_MIN)
            s.nmos(f"MNS{k}{side}", g.next(), low, "ctl", "vss", "vss", *STARVE_N, m=4,
                   note="starve, 4/25 of the diode current" if lead else None)
        p, n = true[k], complement[k]
        keep_high, keep_low = f"kh{k}", f"kl{k}"
        s.pmos(f"MKS{k}p", g.next(), keep_high, "rbp", "vdd", "vdd", *STARVE_P,
               note=first(k, "keeper starve, quarter of stage"))
        s.pmos(f"MKP{k}a", g.next(), p, n, keep_high, "vdd", "0.6u", L_MIN, note=first(k, "weak cross-coupled keeper"))
        s.pmos(f"MKP{k}b", g.next(), n, p, keep_high, "vdd", "0.6u", L_MIN)
        s.nmos(f"MKN{k}a", g.next(), p, n, keep_low, "vss", "0.3u", L_MIN)
        s.nmos(f"MKN{k}b", g.next(), n, p, keep_low, "vss", "0.3u", L_MIN)
        s.nmos(f"MKS{k}n", g.next(), keep_low, "ctl", "vss", "vss", *STARVE_N)

    g.band("reset state")
    for n in range(10):
        tap = f"r{n}"
        if n < 5:
            s.nmos(f"MR{n}", g.next(), tap, "enb", "vss", "vss", "0.6u", L_MIN,
                   note=first(n, "holds low against one starved stage"))
            s.pmos(f"MRD{n}", g.next(), tap, "vdd", "vdd", "vdd", "1.5u", L_MIN, note=first(n, "dummy, equal tap load"))
        else:
            s.pmos(f"MR{n}", g.next(), tap, "ring_en", "vdd", "vdd", "1.5u", L_MIN,
                   note=first(n - 5, "holds high against one starved stage"))
            s.nmos(f"MRD{n}", g.next(), tap, "vss", "vss", "vss", "0.6u", L_MIN,
                   note=first(n - 5, "dummy, equal tap load"))
    return s


# CLOCK BUFFER
def clkbuf():
    s, g = new_sheet([("ipin", "a"), ("opin", "y"), ("iopin", "vdd"), ("iopin", "vss")], 4)

    g.band("input stage")
    s.pmos("M1", g.next(), "mid", "a", "vdd", "vdd", "1.0u", L_MIN, note="small, the ring tap sees about 2 fF")
    s.nmos("M2", g.next(), "mid", "a", "vss", "vss", "0.5u", L_MIN)

    g.band("output stage")
    s.pmos("M3", g.next(), "y", "mid", "vdd", "vdd", "4.0u", L_MIN,
           note="drives one sampler clock, the retimer and the wire")
    s.nmos("M4", g.next(), "y", "mid", "vss", "vss", "2.0u", L_MIN)
    return s


if __name__ == "__main__":
    root = output_root("Writes the clocking leaf schematics.")
    idac().write(root, "xschem/tatrec_idac.sch")
    cp().write(root, "xschem/tatrec_cp.sch")
    ring().write(root, "xschem/tatrec_ring.sch")
    clkbuf().write(root, "xschem/tatrec_clkbuf.sch")
