#!/usr/bin/env python3
from sheet import Grid, Sheet, output_root

SCRIPT = "xschem/generate/slice.py"
L_MIN = "0.13u"
ROW_STEP = 160
COLUMN_STEP = 500


def column(s, index, title):
    grid = Grid(s, 1, origin=(COLUMN_STEP * index, -ROW_STEP + 20), row_step=ROW_STEP)
    grid.band(title)
    return grid


def pmos(s, g, name, w, drain, gate, source, l=L_MIN, ng=1, note=None):
    s.pmos(f"M_{name}", g.next(), drain, gate, source, "vdd", w, l, ng=ng, note=note)


def nmos(s, g, name, w, drain, gate, source, l=L_MIN, ng=1, note=None):
    s.nmos(f"M_{name}", g.next(), drain, gate, source, "vss", w, l, ng=ng, note=note)


# STATIC GATES
def inverter(s, g, name, a, y, wp, wn, note=None):
    pmos(s, g, f"{name}_p", wp, y, a, "vdd", note=note)
    nmos(s, g, f"{name}_n", wn, y, a, "vss")


def and2(s, g, name, a, b, wn, wp, wp_out, note=None):
    inverted, stack = f"{name}_n", f"{name}_stack"
    pmos(s, g, f"{name}_pa", wp, inverted, a, "vdd")
    pmos(s, g, f"{name}_pb", wp, inverted, b, "vdd")
    nmos(s, g, f"{name}_na", wn, inverted, a, stack)
    nmos(s, g, f"{name}_nb", wn, stack, b, "vss")
    inverter(s, g, name, inverted, name, wp_out, wn, note=note)


def valid_gate(s, g, name, ports, sides, sizes, note):
    port, port_b = ports
    side, side_b = sides
    port_n, side_n, port_p, side_p = sizes
    upper, port_stack, side_stack = f"{name}_upper", f"{name}_port_stack", f"{name}_side_stack"
    pmos(s, g, f"{name}_side_p", side_p, upper, side, "vdd", note=note)
    pmos(s, g, f"{name}_side_pb", side_p, upper, side_b, "vdd")
    pmos(s, g, f"{name}_port_p", port_p, name, port, upper)
    pmos(s, g, f"{name}_port_pb", port_p, name, port_b, upper)
    nmos(s, g, f"{name}_port_n", port_n, name, port, port_stack)
    nmos(s, g, f"{name}_port_nb", port_n, port_stack, port_b, "vss")
    nmos(s, g, f"{name}_side_n", side_n, name, side, side_stack)
    nmos(s, g, f"{name}_side_nb", side_n, side_stack, side_b, "vss")


# SAMPLER
def sampler(s, g, prefix, clock, port, port_b, side_p, side_note, cross_scale=1, cross_note=None, keeper=None,
            cross_p=None, tail_w="12u", tail_note="tail sized for t_cq at ss"):
    latch, latch_b = f"{prefix}_latch", f"{prefix}_latch_b"
    mid, mid_b, tail = f"{prefix}_mid", f"{prefix}_mid_b", f"{prefix}_tail"
    zero, one = f"{prefix}_zero", f"{prefix}_one"

    precharge, precharge_mid = f"{0.8 * cross_scale:g}u", f"{0.5 * cross_scale:g}u"
    pmos(s, g, f"{prefix}_precharge", precharge, latch, clock, "vdd",
         note="must finish within the low clock phase at ss, or the last decision biases the next")
    pmos(s, g, f"{prefix}_precharge_b", precharge, latch_b, clock, "vdd")
    cross_p, cross_n = cross_p or f"{cross_scale}u", f"{3 * cross_scale}u"
    pmos(s, g, f"{prefix}_cross_p", cross_p, latch, latch_b, "vdd",
         note=("lighter than the doubled pair, since the keepers hold the high node" if keeper
               else cross_note or "holds the high node until the clock falls"))
    pmos(s, g, f"{prefix}_cross_pb", cross_p, latch_b, latch, "vdd")
    if keeper:
        pmos(s, g, f"{prefix}_keep", keeper, latch, zero, "vdd",
             note="drops out as its own side inverter switches, a second loop that speeds regeneration")
        pmos(s, g, f"{prefix}_keep_b", keeper, latch_b, one, "vdd")
    nmos(s, g, f"{prefix}_cross_n", cross_n, latch, latch_b, mid, l="0.25u", ng=cross_scale,
         note="regeneration pair, long l against mismatch")
    nmos(s, g, f"{prefix}_cross_nb", cross_n, latch_b, latch, mid_b, l="0.25u", ng=cross_scale)
    pmos(s, g, f"{prefix}_precharge_mid", precharge_mid, mid, clock, "vdd",
         note="resets the pair drains so no history is kept")
    pmos(s, g, f"{prefix}_precharge_mid_b", precharge_mid, mid_b, clock, "vdd")
    nmos(s, g, f"{prefix}_input_p", "16u", mid_b, "inp", tail, l="0.15u", ng=8,
         note="input pair area set for 6 mV offset sigma")
    nmos(s, g, f"{prefix}_input_n", "16u", mid, "inn", tail, l="0.15u", ng=8)
    nmos(s, g, f"{prefix}_tail", tail_w, tail, clock, "vss", ng=2, note=tail_note)

    offset_trim(s, g, prefix, mid, mid_b)

    pmos(s, g, f"{prefix}_zero_p", side_p, zero, latch, "vdd", note=side_note)
    nmos(s, g, f"{prefix}_zero_n", "1u", zero, latch, "vss")
    pmos(s, g, f"{prefix}_one_p", side_p, one, latch_b, "vdd")
    nmos(s, g, f"{prefix}_one_n", "1u", one, latch_b, "vss")
    pmos(s, g, f"{prefix}_out_p", "2u", port, zero, "vdd",
         note="only the falling port is timed, so the NMOS is the wider device")
    nmos(s, g, f"{prefix}_out_n", "4u", port, zero, "vss")
    pmos(s, g, f"{prefix}_out_pb", "2u", port_b, one, "vdd")
    nmos(s, g, f"{prefix}_out_nb", "4u", port_b, one, "vss")


# OFFSET TRIM
# Six binary bits of gate capacitance on each pair drain, 0.15 um by 0.4 um a unit. A unit whose line is low has an
# inverted channel under the pair drain while it integrates; one whose line is high sees only its overlap. The lines
# are decoded from sign and magnitude outside the slice: a positive code lowers the lines on mid, which then falls
# later, and the threshold moves down; a negative code lowers those on mid_b. Code 0 leaves every line high.
TRIM_BITS = 6
TRIM_FINGERS = [(0.15, 1), (0.3, 1), (0.6, 1), (1.2, 1), (2.4, 1), (4.8, 2)]


def offset_trim(s, g, prefix, mid, mid_b):
    for bit, (w, fingers) in enumerate(TRIM_FINGERS):
        note = None
        if bit == 0:
            note = ("one unit moves the threshold 1 mV at ss_cold and 2 mV at ff_hot, so 63 units reach 40 mV and "
                    "the step stays under 2.5 mV at every corner")
        elif bit == 1:
            note = ("narrow and long: the overlap of the units with their lines high adds to the pair drains on "
                    "every decision, so t_cq at ss grows 3 % on the extracted slice, where 0.3 um by 0.22 um units "
                    "cost 8.5 % at tt on the schematic")
        elif bit == TRIM_BITS - 1:
            note = "same length as every bit, so the bits keep their binary ratio and the code stays monotonic"
        nmos(s, g, f"{prefix}_trim{bit}", f"{w:g}u", f"{prefix}_cap{bit}", mid, f"{prefix}_cap{bit}", l="0.4u",
             ng=fingers, note=note)
        nmos(s, g, f"{prefix}_trim{bit}_b", f"{w:g}u", f"{prefix}_cap{bit}_b", mid_b, f"{prefix}_cap{bit}_b",
             l="0.4u", ng=fingers)


# PULSE LATCH
def pulse_latch(s, g, name, branches):
    hold, top, branch = f"{name}_hold", f"{name}_top", f"{name}_branch"
    pmos(s, g, f"{name}_reset_next", "1u", hold, "next_valid", "vdd", note="clears the latch between windows")
    pmos(s, g, f"{name}_reset_edge", "1u", hold, "edge_valid", "vdd")
    pmos(s, g, f"{name}_keeper", "0.15u", hold, name, "vdd", note="weak keeper against charge sharing")
    nmos(s, g, f"{name}_next_valid", "4u", hold, "next_valid", top,
         note="the two late valids sit next to the output. 4u for the hold node's drawn wiring")
    nmos(s, g, f"{name}_edge_valid", "4u", top, "edge_valid", branch)

    for index, (gates, nodes) in enumerate(branches):
        chain = [branch, *nodes, "vss"]
        for k, gate in enumerate(gates):
            note = "neighbour side first, then the own decisions" if index == 0 and k == 0 else None
            nmos(s, g, f"{name}_{gate}", "4u", chain[k], gate, chain[k + 1], note=note)

    stack = f"{name}_nor_stack"
    pmos(s, g, f"{name}_nor_pa", "6u", stack, "clk_d_n", "vdd",
         note="data clock ends the pulse ahead of the precharge. 6u to drive the pump and the drawn output wire")
    pmos(s, g, f"{name}_nor_pb", "6u", name, hold, stack)
    nmos(s, g, f"{name}_nor_na", "1u", name, hold, "vss")
    nmos(s, g, f"{name}_nor_nb", "1u", name, "clk_d_n", "vss")


# SLICE
def trim_pins(prefix):
    return [("ipin", f"{prefix}_cap{bit}") for bit in range(TRIM_BITS)] + \
        [("ipin", f"{prefix}_cap{bit}_b") for bit in range(TRIM_BITS)]


def slice_cell():
    s = Sheet(SCRIPT)
    s.pins((-400, 0), [("ipin", "inp"), ("ipin", "inn"), ("ipin", "clk_d"), ("ipin", "clk_e"), ("ipin", "dnx"),
                       ("ipin", "dbx"), ("opin", "d"), ("opin", "db"), ("opin", "e"), ("opin", "eb"), ("opin", "up"),
                       ("opin", "dn")] + trim_pins("data") + trim_pins("edge") + [("iopin", "vdd"), ("iopin", "vss")])

    sampler(s, column(s, 0, "data sampler"), "data", "clk_d", "d", "db", "4u",
            "strong pull-up, since the neighbour slice waits for these ports", 2,
            "cross pairs doubled against the offset at ff_hot, with the precharge devices")
    sampler(s, column(s, 1, "edge sampler"), "edge", "clk_e", "e", "eb", "2u",
            "balanced, so both ports stay high while a near-zero sample resolves", 2,
            "cross pairs doubled, so a near-zero sample regenerates sooner from an unchanged balance level. "
            "The precharge devices are doubled with them", keeper="0.5u", cross_p="1.5u", tail_w="16u",
            tail_note="16u, not 12u, takes back what the trim's units add to the pair drains before the edge decides")

    g = column(s, 2, "valid gating")
    inverter(s, g, "next_zero", "dnx", "next_zero", "4u", "1u")
    inverter(s, g, "next_one", "dbx", "next_one", "4u", "1u")
    valid_gate(s, g, "data_valid", ("d", "db"), ("data_zero", "data_one"), ("1u", "1u", "2u", "1u"),
               "high only while the ports differ, light on the decided-side nodes")
    valid_gate(s, g, "edge_valid", ("e", "eb"), ("edge_zero", "edge_one"), ("1u", "1u", "9u", "7.5u"),
               "wide port devices, since a late edge decision sets the vote delay; widened for the drawn wiring")
    inverter(s, g, "next_low", "dnx", "next_low", "3u", "0.3u",
             note="high threshold and light load, so it closes the valid gate before the port devices open")
    inverter(s, g, "next_low_b", "dbx", "next_low_b", "3u", "0.3u")
    valid_gate(s, g, "next_valid", ("dnx", "dbx"), ("next_low", "next_low_b"), ("2u", "2u", "6u", "5u"),
               "last to arrive. The side devices stay narrower than the port devices, "
               "or the gate pulses while the ports of a held neighbour fall")
    and2(s, g, "data_zero_valid", "data_zero", "data_valid", "1u", "1u", "2u",
         note="drives the vote stacks across the drawn slice")
    and2(s, g, "data_one_valid", "data_one", "data_valid", "1u", "1u", "2u")
    inverter(s, g, "clock", "clk_d", "clk_d_n", "1u", "0.5u", note="inverted data clock for the output gates")

    pulse_latch(s, column(s, 3, "up latch"), "up",
                [(["next_one", "edge_one", "data_zero_valid"], ["up_rise_a", "up_rise_b"]),
                 (["next_zero", "edge_zero", "data_one_valid"], ["up_fall_a", "up_fall_b"])])
    pulse_latch(s, column(s, 4, "dn latch"), "dn",
                [(["next_one", "edge_zero", "data_zero_valid"], ["dn_rise_a", "dn_rise_b"]),
                 (["next_zero", "edge_one", "data_one_valid"], ["dn_fall_a", "dn_fall_b"])])
    return s


if __name__ == "__main__":
    root = output_root("Writes the sampler slice schematic.")
    slice_cell().write(root, "xschem/tatrec_slice.sch")
