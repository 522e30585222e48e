#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "xschem" / "generate"))

from retimer import FIRST, ORDER, SECOND  # noqa: E402
from sheet import generated_by, output_root, write_file  # noqa: E402

SCRIPT = "spice/retimer_gen.py"

# STIMULUS TIMING
T0 = 1.0          # ns, first ph0 rising edge (mid swing)
CYCLES = 28
TSTOP = T0 + 2 * CYCLES + 1.0
EDGE = 0.04       # ns
COPIES = (100, 400)


def prbs7(count):
    state = 0x7F
    out = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        out.append((state >> 6) & 1)
        state = ((state << 1) | bit) & 0x7F
    return out


SEQUENCE = prbs7(127)
DATA = [SEQUENCE[k % 127] for k in range(5 * CYCLES)]
EDGES = [SEQUENCE[(k + 64) % 127] for k in range(5 * CYCLES)]


def fmt(t):
    return f"{t:.3f}n"


def rz_pwl(name, node, phase, bits, low_when, tcq):
    """bits: one per cycle; the line falls when bit == low_when."""
    points = ["0 {vdd}"]
    for n, bit in enumerate(bits):
        if bit != low_when:
            continue
        edge = T0 + 2 * n + 0.2 * phase
        fall = edge + tcq / 1000.0 - EDGE / 2
        rise = edge + 1.0 + 0.04 - EDGE / 2
        points += [f"{fmt(fall)} {{vdd}}", f"{fmt(fall + EDGE)} 0", f"{fmt(rise)} 0", f"{fmt(rise + EDGE)} {{vdd}}"]
    lines = [f"v{name} {node}_source 0 pwl("]
    for k in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[k:k + 8]))
    lines[-1] += ")"
    return lines



def window(data, clock, period, indent="  "):
    lines = [f"let clock_edge = -1",
             f"meas tran clock_edge when v({clock})=$&vmid rise=last",
             "if clock_edge lt 0", "  let missing = missing + 1", "end",
             "foreach direction rise fall",
             "  let change = -1",
             f"  meas tran change when v({data})=$&vmid $direction=last",
             "  if change lt 0", "    let missing = missing + 1", "  end",
             "  let offset = clock_edge - change",
             f"  let setup = offset - {period}*floor(offset/{period})",
             f"  let hold = {period} - setup",
             "  if setup lt retimer_setup_ps/1e12", "    let retimer_setup_ps = setup*1e12", "  end",
             "  if hold lt retimer_hold_ps/1e12", "    let retimer_hold_ps = hold*1e12", "  end",
             "end"]
    return [indent + l for l in lines]


def deck():
    out = []
    w = out.append
    w("tatrec retimer and word-clock divider, PRBS7 through both sampler delays")
    w(f"* {generated_by(SCRIPT, 'deck')}")
    w("")
    w("* STIMULUS")
    w("* Copy 100 sees a sampler clock-to-q of 100 ps and copy 400 one of 400 ps.")
    w("* Data bits are PRBS7 (x^7 + x^6 + 1, seed all ones) in time order, and edge bits the same sequence 64 bits on.")
    w("")
    w("* SUPPLIES")
    for c in COPIES:
        w(f"vretimer_{c} vdd_retimer_{c} 0 {{vdd}}")
        w(f"vdivider_{c} vdd_divider_{c} 0 {{vdd}}")
    w("vload vdd_load 0 {vdd}")
    w("")
    w("* RING PHASES")
    for n in range(10):
        delay = T0 + 0.2 * n - EDGE / 2
        w(f"vph{n} ph{n}_source 0 pulse(0 {{vdd}} {fmt(delay)} 40p 40p 960p 2n)")
        for c in COPIES:
            w(f"rph{n}_{c} ph{n}_source ph{n}_{c} 100")
    w("")
    for c in COPIES:
        w(f"* SAMPLER OUTPUTS, COPY {c}")
        for i in range(5):
            for kind, phase, bits in (("d", 2 * i, DATA[i::5]), ("e", 2 * i + 1, EDGES[i::5])):
                high = f"{kind}{i}_{c}"
                low = f"{kind}b{i}_{c}"
                # a one pulls the b line low, a zero the true line
                out.extend(rz_pwl(low, low, phase, bits, 1, c))
                w(f"r{low} {low}_source {low} 200")
                out.extend(rz_pwl(high, high, phase, bits, 0, c))
                w(f"r{high} {high}_source {high} 200")
        w("")
    w("* DEVICES UNDER TEST")
    for c in COPIES:
        samplers = " ".join(f"d{i}_{c} db{i}_{c}" for i in range(5)) + " " + " ".join(f"e{i}_{c} eb{i}_{c}" for i in range(5))
        phases = " ".join(f"ph{n}_{c}" for n in range(10))
        outputs = " ".join(f"data{n}_{c}" for n in range(10)) + " " + " ".join(f"edge{n}_{c}" for n in range(10))
        w(f"xdivider_{c} ph0_{c} clk_word_{c} vdd_divider_{c} 0 tatrec_div2")
        w(f"xretimer_{c} {samplers}")
        w(f"+ {phases} clk_word_{c}")
        w(f"+ {outputs}")
        w(f"+ vdd_retimer_{c} 0 tatrec_retimer")
    w("")
    w("* LOADS")
    w("* controller clock buffer on clk_word, one controller input on each output")
    for c in COPIES:
        w(f"xloadp_clk_{c} load_clk_{c} clk_word_{c} vdd_load vdd_load sg13_lv_pmos w=2u l=0.13u ng=1 m=1")
        w(f"xloadn_clk_{c} load_clk_{c} clk_word_{c} 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1")
        for name in [f"data{n}" for n in range(10)] + [f"edge{n}" for n in range(10)]:
            w(f"xloadp_{name}_{c} load_{name}_{c} {name}_{c} vdd_load vdd_load sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1")
            w(f"xloadn_{name}_{c} load_{name}_{c} {name}_{c} 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1")
    w("")

    # CONTROL
    w(".control")
    w(f"tran 5p {TSTOP:.0f}n")
    w("")
    w("* BITS SENT")
    w("compose data_sent values " + " ".join(map(str, DATA)))
    w("compose edge_sent values " + " ".join(map(str, EDGES)))
    w("")
    w("let missing = 0")
    w("let vmid = -1")
    w(f"meas tran vmid find v(vdd_load) at={T0}n")
    w("let vmid = vmid/2")
    w("")
    w("* POWER")
    start, stop = T0 + 8.0, T0 + 8.0 + 48.0
    w("let retimer_power_mw = 0")
    w("let div2_power_mw = 0")
    w("foreach c 100 400")
    w("  let current = 1")
    w(f"  meas tran current avg i(vretimer_{{$c}}) from={start:.0f}n to={stop:.0f}n")
    w("  if current gt 0")
    w("    let missing = missing + 1")
    w("  end")
    w("  let power = -current*2*vmid*1000")
    w("  if power gt retimer_power_mw")
    w("    let retimer_power_mw = power")
    w("  end")
    w("  let current = 1")
    w(f"  meas tran current avg i(vdivider_{{$c}}) from={start:.0f}n to={stop:.0f}n")
    w("  if current gt 0")
    w("    let missing = missing + 1")
    w("  end")
    w("  let power = -current*2*vmid*1000")
    w("  if power gt div2_power_mw")
    w("    let div2_power_mw = power")
    w("  end")
    w("end")
    w("")
    w("* WORD CLOCK")
    w("let rise_a = -1")
    w("let rise_b = -1")
    w("let fall_a = -1")
    w(f"meas tran rise_a when v(clk_word_100)=$&vmid rise=3")
    w(f"meas tran fall_a when v(clk_word_100)=$&vmid fall=1 from=$&rise_a")
    w(f"meas tran rise_b when v(clk_word_100)=$&vmid rise=4")
    w("if (rise_a lt 0) or (fall_a lt 0) or (rise_b lt 0)")
    w("  let missing = missing + 1")
    w("end")
    w("let div2_duty_pct = 100*(fall_a - rise_a)/(rise_b - rise_a)")
    w("let div2_period_ns = (rise_b - rise_a)*1e9")
    w(f"let cycle_start = {T0}e-9 + 2e-9*floor((rise_a - {T0}e-9)/2e-9)")
    w("let div2_delay_ps = (rise_a - cycle_start)*1e12")
    w("")
    w("* BIT COMPARISON")
    w("* The word at the clk_word edge after ph0 of ring cycle m holds cycle m-3 in bits 0 to 4 and cycle m-2 in bits 5 to 9.")
    w("let retimer_errors = 0")
    w("let retimer_words = 0")
    w("foreach c 100 400")
    w("  let word_clock = -1")
    w(f"  meas tran word_clock when v(clk_word_{{$c}})=$&vmid rise=1 from={T0 + 6.0 - 0.1:.1f}n")
    w("  if word_clock lt 0")
    w("    let missing = missing + 1")
    w("  end")
    w(f"  while word_clock + 2.2e-9 lt {TSTOP:.0f}e-9")
    w(f"    let cycle = floor((word_clock - {T0}e-9)/2e-9)")
    w("    let sample_time = word_clock + 2e-9")
    w("    foreach n 0 1 2 3 4 5 6 7 8 9")
    w("      let index = 5*(cycle - 3) + $n")
    w("      foreach kind data edge")
    w("        let level = -10")
    w("        meas tran level find v({$kind}{$n}_{$c}) at=$&sample_time")
    w("        if level lt -5")
    w("          let missing = missing + 1")
    w("        end")
    w("        let got = level gt vmid")
    w("        let sent = {$kind}_sent[index]")
    w("        if got ne sent")
    w("          let retimer_errors = retimer_errors + 1")
    w("        end")
    w("      end")
    w("    end")
    w("    let retimer_words = retimer_words + 1")
    w("    let previous = word_clock")
    w(f"    if previous + 6.2e-9 lt {TSTOP:.0f}e-9")
    w("      let word_clock = -1")
    w("      meas tran word_clock when v(clk_word_{$c})=$&vmid rise=1 from=$&sample_time")
    w("      if (word_clock lt 0) or (word_clock - previous gt 4.2e-9)")
    w("        let missing = missing + 1")
    w(f"        let word_clock = {TSTOP:.0f}e-9")
    w("      end")
    w("    else")
    w(f"      let word_clock = {TSTOP:.0f}e-9")
    w("    end")
    w("  end")
    w("end")
    w("")
    w("* CAPTURE WINDOWS")
    w("* setup is the time from the last change of a flop input to its clock edge, hold from that edge to the next change")
    w("let retimer_setup_ps = 1e6")
    w("let retimer_hold_ps = 1e6")
    w("let retimer_clk_to_out_ps = 0")




    w("foreach c 100 400")
    w("  compose first_phase values " + " ".join(str(FIRST[t]) for t in ORDER))
    w("  let k = 0")
    w("  foreach tag " + " ".join(ORDER))
    w("    let phase = first_phase[k]")
    w("    set phase = \"$&phase\"")
    out.extend(window("xretimer_{$c}.held_{$tag}", "ph{$phase}_{$c}", "2e-9", "    "))
    w("    let k = k + 1")
    w("  end")
    second_tags = [t for t in ORDER if t in SECOND]
    w("  compose second_phase values " + " ".join(str(SECOND[t]) for t in second_tags))
    w("  let k = 0")
    w("  foreach tag " + " ".join(second_tags))
    w("    let phase = second_phase[k]")
    w("    set phase = \"$&phase\"")
    out.extend(window("xretimer_{$c}.first_{$tag}", "ph{$phase}_{$c}", "2e-9", "    "))
    w("    let k = k + 1")
    w("  end")
    finals = [("second_" if t in SECOND else "first_") + t for t in ORDER]
    w("  foreach source " + " ".join(finals))
    out.extend(window("xretimer_{$c}.{$source}", "xretimer_{$c}.word_inverted", "2e-9", "    "))
    out.extend(window("xretimer_{$c}.{$source}", "xretimer_{$c}.word_delayed", "2e-9", "    "))
    w("  end")
    w("  foreach tag " + " ".join(ORDER))
    out.extend(window("xretimer_{$c}.older_{$tag}", "xretimer_{$c}.word_delayed", "4e-9", "    "))
    w("  end")
    w("")
    w("  * output change after clk_word")
    w("  let clock_edge = -1")
    w("  meas tran clock_edge when v(clk_word_{$c})=$&vmid rise=last")
    w("  foreach name " + " ".join(f"data{n}" for n in range(10)) + " " + " ".join(f"edge{n}" for n in range(10)))
    w("    foreach direction rise fall")
    w("      let change = -1")
    w("      meas tran change when v({$name}_{$c})=$&vmid $direction=last")
    w("      if (change lt 0) or (clock_edge lt 0)")
    w("        let missing = missing + 1")
    w("      end")
    w("      let offset = change - clock_edge")
    w("      let delay = offset - 4e-9*floor(offset/4e-9)")
    w("      if delay*1e12 gt retimer_clk_to_out_ps")
    w("        let retimer_clk_to_out_ps = delay*1e12")
    w("      end")
    w("    end")
    w("  end")
    w("end")
    w("")
    w("* FIGURES")
    w("if missing gt 0")
    w("  echo \"retimer bench: $&missing measures found no event\"")
    w("  quit 1")
    w("end")
    for name in ["retimer_errors", "retimer_words", "retimer_power_mw", "retimer_setup_ps", "retimer_hold_ps",
                 "retimer_clk_to_out_ps", "div2_power_mw", "div2_duty_pct", "div2_period_ns", "div2_delay_ps"]:
        w(f'echo "{name} = $&{name}"')
    w(".endc")
    w("")
    w(".end")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    root = output_root("Writes the retimer and divider testbench deck.")
    write_file(root, "spice/retimer.sp", deck())
