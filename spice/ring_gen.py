#!/usr/bin/env python3
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "xschem" / "generate"))
sys.path.insert(0, str(ROOT))

from model.ring import dac_units, COARSE_UNITS  # noqa: E402
from sheet import generated_by, output_root, write_file  # noqa: E402

SCRIPT = "spice/ring_gen.py"

# RUNS
# Mid-code runs first, in a window long enough for the slowest crossed corner. Every later window is sized for a
# ring at 500 MHz mid-code and stretched by the measured mid-code period when the ring is slower.
RUNS = [  # name, coarse, fine, tstop ns, first rise, last rise
    ("mid", 64, 32, 23, 2, 6),
    ("lo", 0, 0, 24, 2, 6),
    ("hi", 127, 63, 10, 2, 6),
    ("c32a", 32, 40, 16, 2, 6), ("c32b", 33, 24, 16, 2, 6),
    ("c64a", 64, 40, 12.5, 2, 6), ("c64b", 65, 24, 12.5, 2, 6),
    ("c96a", 96, 40, 10.5, 2, 6), ("c96b", 97, 24, 10.5, 2, 6),
]
# The CI bench takes the three runs that the specification's rows and the mid-code figures need, and the
# datasheet bench the recentring steps, the coarse step and the pump.
RING_RUNS = ("mid", "lo", "hi")
CODE_RUNS = ("mid", "c32a", "c32b", "c64a", "c64b", "c96a", "c96b")
TITLES = {"ring": "TATREC ring frequency at the end codes and mid-code, phases loaded by the clock inputs",
          "codes": "TATREC ring recentring steps, coarse step and pump, phases loaded by the clock inputs"}
LABEL = {"lo": "* LOWEST CODE", "hi": "* HIGHEST CODE", "mid": "* MID CODE, PHASE SPACING AND POWER"}
for c in (32, 64, 96):
    LABEL[f"c{c}a"] = f"* RECENTRING AT COARSE {c}"
    LABEL[f"c{c}b"] = ""
BITS = [f"coarse{i}" for i in range(7)] + [f"fine{i}" for i in range(6)]


def deck(kind):
    lines = []
    w = lines.append
    w(TITLES[kind])
    w(f"* {generated_by(SCRIPT, 'deck')}")
    w("")
    w(".include spice/tatrec_clocking.sp")
    w(".include spice/ring_fixture.sp")
    w(".include spice/phase_load_caps.sp")
    w("")
    w("* SUPPLIES")
    w("vdd vdd 0 {vdd}")
    w("vclocking vdd_clocking 0 {vdd}")
    w("vhalf half 0 {vdd/2}")
    w("")
    w("* CONVERGENCE")
    w("* The steered DAC's operating point can fail to converge at some codes (every gmin and source step fails), so")
    w("* every node gets 1 Tohm to ground, far below any current that the ring or DAC draws.")
    w(".option rshunt=1e12")
    w("")
    w("* CODES")
    w(".param " + " ".join(f"b_{b}=0" for b in BITS))
    for b in BITS:
        w(f"v{b} {b}_drive 0 {{b_{b}*vdd}}")
        w(f"r{b} {b}_drive {b} 200")
    w("")
    w("* ENABLES AND PUMP INPUTS")
    w("* Unit 0 gets one 400 ps pulse at up_at or dn_at and is held on again from up_hold or dn_hold.")
    w("vring_en ring_en_drive 0 pwl(0 0 0.5n 0 0.55n {vdd})")
    w("rring_en ring_en_drive ring_en 200")
    w("vcp_en cp_en_drive 0 {vdd}")
    w("rcp_en cp_en_drive cp_en 200")
    w(".param up_at=100n dn_at=100n up_hold=200n dn_hold=200n")
    for tag in ("up", "dn"):
        w(f"v{tag} {tag}_drive 0 pwl(0 0 {{{tag}_at}} 0 {{{tag}_at+50p}} {{vdd}} {{{tag}_at+400p}} {{vdd}} {{{tag}_at+450p}} 0"
          f" {{{tag}_hold}} 0 {{{tag}_hold+50p}} {{vdd}})")
        w(f"r{tag}0 {tag}_drive {tag}0 200")
    w("vidle idle 0 0")
    for tag in ("up", "dn"):
        for k in range(1, 5):
            w(f"r{tag}{k} idle {tag}{k} 200")
    w("")
    w("* RING BLOCK")
    w("xring " + " ".join(BITS))
    w("+ " + " ".join(f"up{k}" for k in range(5)) + " " + " ".join(f"dn{k}" for k in range(5))
      + " cp_en ring_en " + " ".join(f"ph{n}" for n in range(10)))
    w("+ clk_word vdd_clocking vdd 0 ring_fixture")
    w("xload " + " ".join(f"ph{n}" for n in range(10)) + " 0 phase_caps")
    w("")
    w(".control")
    w("set num_threads=1")
    w("")
    w("* WINDOWS")
    w("* Vectors made before the first run outlive every run.")
    w("let stretch = 1")
    w("let window = 0")
    w("let pulse_at = 0")
    w("let hold_at = 0")
    w("let held = 0")
    w("")

    def setcode(c, f):
        for i in range(7):
            w(f"alterparam b_coarse{i}={(c >> i) & 1}")
        for i in range(6):
            w(f"alterparam b_fine{i}={(f >> i) & 1}")

    def period(tag, first, last):
        w(f"meas tran ta_{tag} when v(ph0)=v(half) rise={first}")
        w(f"meas tran tb_{tag} when v(ph0)=v(half) rise={last}")
        w(f"let f_{tag} = {last - first}/(tb_{tag}-ta_{tag})/1e6")
        w(f"set f_{tag} = $&f_{tag}")

    runs = RING_RUNS if kind == "ring" else CODE_RUNS
    for name, c, f, tstop, first, last in RUNS:
        if name not in runs:
            continue
        if LABEL[name]:
            w(LABEL[name])
        setcode(c, f)
        w("reset")
        if name == "mid":
            w(f"tran 20p {tstop}n")
        else:
            w(f"let window = {tstop}e-9*stretch")
            w("tran 20p $&window")
        period(name, first, last)
        if name == "mid":
            w("meas tran imid avg i(vclocking) from=$&ta_mid to=$&tb_mid")
            w("let tmid = (tb_mid-ta_mid)/4")
            w("meas tran tc_mid when v(ph0)=v(half) rise=7")
            w("let worst = 0")
            for n in range(1, 10):
                w(f"meas tran tp{n} when v(ph{n})=v(half) rise=1 td=$&ta_mid")
                w(f"let err = abs(tp{n}-ta_mid-{n}*tmid/10)")
                w("if err > worst")
                w("  let worst = err")
                w("end")
            w("let phase_err_ps = worst*1e12")
            w("let clocking_mw = -imid*v(vdd_clocking)[0]*1e3")
            w("set tc_mid = $&tc_mid")
            w('echo "fmid_mhz = $&f_mid"')
            w('echo "phase_err_ps = $&phase_err_ps"')
            w('echo "clocking_mw = $&clocking_mw"')
            w("let stretch = 500/f_mid")
            w("if stretch < 1")
            w("  let stretch = 1")
            w("end")
        if name == "lo":
            w('echo "fmin_mhz = $&f_lo"')
        if name == "hi":
            w('echo "fmax_mhz = $&f_hi"')
        w("")

    if kind == "ring":
        w("* COARSE STEP NEAR 500 MHZ")
        w("* Read from a power law in DAC units through the mid-code and the end code on the side of 500 MHz, so that")
        w("* each corner gives the step where its own lock code lies.")
        units = {name: dac_units(c, f) for name, c, f, *_ in RUNS if name in RING_RUNS}
        w(f"let slope_low = ln($f_mid/$f_lo)/ln({units['mid']}/{units['lo']})")
        w(f"let slope_high = ln($f_hi/$f_mid)/ln({units['hi']}/{units['mid']})")
        w("let slope = slope_high")
        w("if $f_mid > 500")
        w("  let slope = slope_low")
        w("end")
        w(f"let units_500 = {units['mid']}*exp(ln(500/$f_mid)/slope)")
        w(f"let coarse_step_500_pct = 100*slope*{COARSE_UNITS}/units_500")
        w('echo "coarse_step_500_pct = $&coarse_step_500_pct"')
        w(".endc")
        w("")
        w(".end")
        return "\n".join(lines) + "\n"

    w("* PUMP UNIT AT MID CODE")
    setcode(64, 32)
    w("let pulse_at = 5e-9*stretch")
    w("let hold_at = 14e-9*stretch")
    w("let held = 15e-9*stretch")
    w("let window = 21.5e-9*stretch")
    for tag in ("up", "dn"):
        w(f"alterparam {tag}_at=$&pulse_at")
        w(f"alterparam {tag}_hold=$&hold_at")
        w("reset")
        w("tran 20p $&window")
        w(f"meas tran tc_{tag} when v(ph0)=v(half) rise=7")
        w(f"meas tran th_{tag} when v(ph0)=v(half) rise=1 td=$&held")
        w(f"meas tran ti_{tag} when v(ph0)=v(half) rise=3 td=$&held")
        sign = "" if tag == "up" else "-"
        w(f"let cp_{tag}_ps = {sign}($tc_mid - tc_{tag})*1e12")
        w(f"let pump_{tag}_pct = {sign}100*(2/(ti_{tag}-th_{tag})/1e6 - $f_mid)/$f_mid")
        w(f'echo "cp_{tag}_ps = $&cp_{tag}_ps"')
        w(f'echo "pump_{tag}_pct = $&pump_{tag}_pct"')
        w(f"alterparam {tag}_at=100n")
        w(f"alterparam {tag}_hold=200n")
        w("")
    w("* CARRY STEP AND COARSE LSB")
    for c in (32, 64, 96):
        w(f"let recentre_pct_c{c} = 100*($f_c{c}b - $f_c{c}a)/$f_c{c}a")
        w(f'echo "recentre_pct_c{c} = $&recentre_pct_c{c}"')
    w("let fcoarse_lsb_pct = 200*($f_c64a - $f_mid)/$f_mid")
    w('echo "fcoarse_lsb_pct = $&fcoarse_lsb_pct"')
    w(".endc")
    w("")
    w(".end")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    root = output_root("Writes the ring frequency testbench decks.")
    write_file(root, "spice/ring.sp", deck("ring"))
    write_file(root, "spice/ring_codes.sp", deck("codes"))
