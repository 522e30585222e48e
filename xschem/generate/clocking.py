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
SWITCH_W = 1.5  # um of steering switch per 16 units
CASCODE_W, CASCODE_L = 2.0, "0.3u"  # um of cascode per 16 units
CAS_W, CAS_L = "0.3u", "0.3u"  # vcas diode
DUMP_M = 14  # dump diode fingers, level with ctl near mid-code


def width(per_16, units):
    """Device width for a group, scaled with its units, on a 10 nm grid and no narrower than the kit allows."""
    return f"{max(0.15, round(per_16 * units / 16, 2)):g}u"


def steered_group(s, g, name, units, on, off, note=None):
    """Units behind a cascode, steered to ctl or dump by switches that never conduct together."""
    low = name.lower()
    node, x = f"n{low}", f"x{low}"
    m = max(1, units // 16)
    per = units if units < 16 else 16
    s.pmos(f"M{name}", g.next(), node, "vbp", "vdd", "vdd", UNIT_W, UNIT_L, m=units, note=note)
    s.pmos(f"MK{name}", g.next(), x, "vcas", node, "vdd", width(CASCODE_W, per), CASCODE_L, m=m,
           note="cascode, the unit drains never move" if note else None)
    nand(s, g, f"G{name}c", [on, f"{low}_d"], f"{low}_c", wn="1.2u", wp="1u",
         note="cross-coupled, a switch closes only once its partner is open" if note else None)
    nand(s, g, f"G{name}d", [off, f"{low}_c"], f"{low}_d", wn="1.2u", wp="1u")
    s.pmos(f"MS{name}c", g.next(), "ctl", f"{low}_c", x, "vdd", width(SWITCH_W, per), L_MIN, m=m,
           note="to ctl" if note else None)
    s.pmos(f"MS{name}d", g.next(), "dump", f"{low}_d", x, "vdd", width(SWITCH_W, per), L_MIN, m=m,
           note="to dump, same size" if note else None)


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
    s.pmos("MVBN", g.next(), "vbn", "vbp", "vdd", "vdd", UNIT_W, UNIT_L, m=36, note="36 units into the vbn diode")
    s.nmos("MNREF", g.next(), "vbn", "vbn", "vss", "vss", "1.0u", "2.0u", m=4, note="DN units copy its nine-unit fingers")

    g.band("cascode gate and dump")
    s.nmos("MNCAS", g.next(), "vcas", "vbn", "vss", "vss", "1.0u", "2.0u", m=4)
    s.pmos("MCAS", g.next(), "vcas", "vcas", "vdd", "vdd", CAS_W, CAS_L, m=1,
           note="sets the unit drains near vdd - 0.3 V")
    s.mim("C1", g.next(), "vdd", "vcas", "20e-6", "20e-6")
    s.nmos("MDUMP", g.next(), "dump", "dump", "vss", "vss", "1u", "0.3u", m=DUMP_M,
           note="sits near ctl around mid-code")

    g.band("offset")
    s.pmos("MOFF", g.next(), "ctl", "vbp", "vdd", "vdd", UNIT_W, UNIT_L, m=768,
           note="48 coarse units, keeps the LSB below 1 %")

    g.band("fine bits")
    for i in range(6):
        inv(s, g, f"IF{i}", f"fine{i}", f"fine{i}b")
        inv(s, g, f"JF{i}", f"fine{i}b", f"fine{i}on")
        steered_group(s, g, f"F{i}", 2 ** i, f"fine{i}on", f"fine{i}b", note=first(i, "fine unit"))

    g.band("coarse binary bits")
    for i in range(4):
        inv(s, g, f"IC{i}", f"coarse{i}", f"coarse{i}b")
        inv(s, g, f"JC{i}", f"coarse{i}b", f"coarse{i}on")
        steered_group(s, g, f"C{i}", 16 * 2 ** i, f"coarse{i}on", f"coarse{i}b",
                      note=first(i, "coarse unit, 16 fine units"))

    g.band("coarse thermometer segments")
    for j in range(1, 8):
        inv(s, g, f"IT{j}", f"therm{j}b", f"therm{j}on")
        steered_group(s, g, f"T{j}", 256, f"therm{j}on", f"therm{j}b", note=first(j - 1, "16 coarse units"))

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
# The pump is biased from a replica of the ring's diode, so its units stay a fixed share of the control current
# whatever the reference gives at the locked code.
PUMP_MIRROR_M = 71  # mirror diode fingers, each near one DAC unit's current at the tt lock code
PUMP_LEVEL_FEED = 32  # mirror fingers into the cascode gate diode, taken from the dump's standing current
PUMP_UP_UNITS = 38  # mirror fingers per UP unit, a little above DN to match its charge per pulse
PUMP_DN_FEED = 36  # mirror fingers into the nbias diode
PUMP_DN_FINGERS = 4  # nine-unit fingers of the nbias diode per DN unit
PUMP_SWITCH_W = 0.75  # um of NMOS steering switch per 16 units
PUMP_CASCODE_W = 1.0  # um of NMOS cascode per 16 units
CASN_W, CASN_L = "0.3u", "1.5u"  # vcasn diode


def cp():
    ports = ([("ipin", f"up{k}") for k in range(5)] + [("ipin", f"dn{k}") for k in range(5)]
             + [("ipin", "cp_en"), ("iopin", "ctl"), ("iopin", "vdd"), ("iopin", "vss")])
    s, g = new_sheet(ports, 8)
    up_switch, up_cascode = width(SWITCH_W, PUMP_UP_UNITS), width(CASCODE_W, PUMP_UP_UNITS)
    dn_switch, dn_cascode = width(PUMP_SWITCH_W, 9 * PUMP_DN_FINGERS), width(PUMP_CASCODE_W, 9 * PUMP_DN_FINGERS)

    g.band("mirror of the control current")
    s.nmos("MREP", g.next(), "rep", "ctl", "vss", "vss", *STARVE_N, m=1,
           note="one finger of the ring's diode, so 1/25 of the control current")
    s.nmos("MREPC", g.next(), "pbias", "vlevel", "rep", "vss", *STARVE_N, m=5,
           note="holds the replica drain at the dump level, near ctl, so its current does not follow pbias. "
                "In triode at ss_cold, where pbias is already near ctl")
    s.pmos("MPL", g.next(), "vlevel", "pbias", "vdd", "vdd", UNIT_W, UNIT_L, m=PUMP_LEVEL_FEED,
           note="taken from the dump's standing current")
    s.nmos("MLEVEL", g.next(), "vlevel", "vlevel", "pump_dump", "vss", *STARVE_N, m=2,
           note="16 fingers' current each, as the cascode, so vlevel is one cascode gate voltage above the dump")
    s.pmos("MPB", g.next(), "pbias", "pbias", "vdd", "vdd", UNIT_W, UNIT_L, m=PUMP_MIRROR_M,
           note=f"{PUMP_MIRROR_M} DAC-sized fingers, one DAC unit each at the tt lock code, so an UP unit is "
                "2.06 % of the control current there. The gates on pbias against this diode put the pole near "
                "10 MHz, so pbias does not follow a 400 ps pulse")
    s.pmos("MPN", g.next(), "nbias", "pbias", "vdd", "vdd", UNIT_W, UNIT_L, m=PUMP_DN_FEED,
           note=f"{PUMP_DN_FEED}/{PUMP_UP_UNITS} of an UP unit")
    s.nmos("MNB", g.next(), "nbias", "nbias", "vss", "vss", "1.0u", "2.0u", m=4,
           note="as the DAC's vbn diode, DN units copy its fingers")

    g.band("cascode gates and dumps")
    s.nmos("MNCP", g.next(), "vcasp", "nbias", "vss", "vss", "1.0u", "2.0u", m=4)
    s.pmos("MCASP", g.next(), "vcasp", "vcasp", "vdd", "vdd", CAS_W, CAS_L,
           note="as the DAC cascodes, its current follows the UP units")
    s.pmos("MPCN", g.next(), "vcasn", "pbias", "vdd", "vdd", UNIT_W, UNIT_L, m=36)
    s.nmos("MCASN", g.next(), "vcasn", "vcasn", "vss", "vss", CASN_W, CASN_L,
           note="DN unit drains near 0.25 V")
    s.pmos("MPDUMP", g.next(), "pump_dump", "pbias", "vdd", "vdd", UNIT_W, UNIT_L, m=128 - PUMP_LEVEL_FEED,
           note="idle UP units feed the idle DN units, this and the level diode keep the dump diode on")
    s.nmos("MNDUMP", g.next(), "pump_dump", "pump_dump", "vss", "vss", "1u", "0.3u", m=2,
           note="tracks ctl at every code, as its current does")

    for k in range(5):
        g.band(f"up unit {k}")
        nand(s, g, f"GU{k}", [f"up{k}", "cp_en"], f"upb{k}", note=first(k, "gate with enable"))
        inv(s, g, f"IU{k}", f"upb{k}", f"upon{k}")
        s.pmos(f"MU{k}", g.next(), f"nu{k}", "pbias", "vdd", "vdd", UNIT_W, UNIT_L, m=PUMP_UP_UNITS,
               note=first(k, f"{PUMP_UP_UNITS}/{PUMP_MIRROR_M} of the replica, about 2.06 % of the control current"))
        s.pmos(f"MKU{k}", g.next(), f"xu{k}", "vcasp", f"nu{k}", "vdd", up_cascode, CASCODE_L)
        nand(s, g, f"GU{k}c", [f"upon{k}", f"u{k}_d"], f"u{k}_c", wn="1.2u", wp="1u",
             note=first(k, "steered as a DAC group"))
        nand(s, g, f"GU{k}d", [f"upb{k}", f"u{k}_c"], f"u{k}_d", wn="1.2u", wp="1u")
        s.pmos(f"MSU{k}c", g.next(), "ctl", f"u{k}_c", f"xu{k}", "vdd", up_switch, L_MIN)
        s.pmos(f"MSU{k}d", g.next(), "pump_dump", f"u{k}_d", f"xu{k}", "vdd", up_switch, L_MIN)

    for k in range(5):
        g.band(f"down unit {k}")
        nand(s, g, f"GD{k}", [f"dn{k}", "cp_en"], f"dnb{k}", note=first(k, "gate with enable"))
        inv(s, g, f"ID{k}", f"dnb{k}", f"dnon{k}")
        inv(s, g, f"JD{k}", f"dnon{k}", f"dnbl{k}", note=first(k, "one gate later, as on the UP side"))
        s.nmos(f"MD{k}", g.next(), f"nd{k}", "nbias", "vss", "vss", "1.0u", "2.0u", m=PUMP_DN_FINGERS,
               note=first(k, "fingers of the nbias diode"))
        s.nmos(f"MKD{k}", g.next(), f"yd{k}", "vcasn", f"nd{k}", "vss", dn_cascode, CASCODE_L)
        nor(s, g, f"GD{k}c", [f"dnbl{k}", f"d{k}_d"], f"d{k}_c", wn="1u", wp="1.2u",
            note=first(k, "NMOS switches, so the pair is NOR"))
        nor(s, g, f"GD{k}d", [f"dnon{k}", f"d{k}_c"], f"d{k}_d", wn="1u", wp="1.2u")
        s.nmos(f"MSD{k}c", g.next(), "ctl", f"d{k}_c", f"yd{k}", "vss", dn_switch, L_MIN)
        s.nmos(f"MSD{k}d", g.next(), "pump_dump", f"d{k}_d", f"yd{k}", "vss", dn_switch, L_MIN)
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
# Each stage is skewed toward the rising output edge, which times the samplers.
BUFFER_STAGES = [("0.5u", "1u", 1), ("0.8u", "3u", 1), ("5u", "2u", 2), ("5u", "16u", 4)]  # nmos and pmos width, fingers


def clkbuf():
    s, g = new_sheet([("ipin", "a"), ("opin", "y"), ("iopin", "vdd"), ("iopin", "vss")], 4)
    nodes = ["a", "s1", "s2", "s3", "y"]
    notes = ["small, the ring tap sees about 2 fF", "strong pull-up", "strong pull-down",
             "drives one sampler clock, the retimer and the wire"]
    for k, (wn, wp, fingers) in enumerate(BUFFER_STAGES):
        g.band(f"stage {k + 1}")
        s.pmos(f"MP{k + 1}", g.next(), nodes[k + 1], nodes[k], "vdd", "vdd", wp, L_MIN, ng=fingers, note=notes[k])
        s.nmos(f"MN{k + 1}", g.next(), nodes[k + 1], nodes[k], "vss", "vss", wn, L_MIN, ng=fingers)
    return s


if __name__ == "__main__":
    root = output_root("Writes the clocking leaf schematics.")
    idac().write(root, "xschem/tatrec_idac.sch")
    cp().write(root, "xschem/tatrec_cp.sch")
    ring().write(root, "xschem/tatrec_ring.sch")
    clkbuf().write(root, "xschem/tatrec_clkbuf.sch")
