#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "xschem" / "generate"))

from sheet import generated_by, output_root, write_file  # noqa: E402

SCRIPT = "spice/ring_gen.py"

# RUNS
RUNS = [  # name, coarse, fine, tstop ns, first rise, last rise
    ("lo", 0, 0, 26, 2, 6),
    ("hi", 127, 63, 12, 2, 6),
    ("mid", 64, 32, 17, 2, 6),
    ("c32a", 32, 40, 18, 2, 6), ("c32b", 33, 24, 18, 2, 6),
    ("c64a", 64, 40, 15, 2, 6), ("c64b", 65, 24, 15, 2, 6),
    ("c96a", 96, 40, 13, 2, 6), ("c96b", 97, 24, 13, 2, 6),
]
LABEL = {"lo": "* LOWEST CODE", "hi": "* HIGHEST CODE", "mid": "* MID CODE, PHASE SPACING AND POWER"}
for c in (32, 64, 96):
    LABEL[f"c{c}a"] = f"* RECENTRING AT COARSE {c}"
    LABEL[f"c{c}b"] = ""
BITS = [f"coarse{i}" for i in range(7)] + [f"fine{i}" for i in range(6)]


def deck():
    lines = []
    w = lines.append
    w("TATREC ring frequency over codes, loaded as in the lane")
    w(f"* {generated_by(SCRIPT, 'deck')}")
    w("")
    w("* SUPPLY AND BIAS")
    w("vdd vdd 0 {vdd}")
    w("vclocking vdd_clocking 0 {vdd}")
    w("vhalf half 0 {vdd/2}")
    w("xbias bias_vbn iref vdd 0 tatrec_bias")
    w("")
    w("* CODES")
    w(".param " + " ".join(f"b_{b}=0" for b in BITS))
    for b in BITS:
        w(f"v{b} {b} 0 {{b_{b}*vdd}}")
    w("")
    w("* ENABLES AND PUMP INPUTS")
    w("vring_en ring_en 0 pwl(0 0 0.5n 0 0.55n {vdd})")
    w("vcp_en cp_en 0 {vdd}")
    w(".param up_at=100n dn_at=100n")
    w("vup up_drive 0 pwl(0 0 {up_at} 0 {up_at+50p} {vdd} {up_at+400p} {vdd} {up_at+450p} 0)")
    w("vdn dn_drive 0 pwl(0 0 {dn_at} 0 {dn_at+50p} {vdd} {dn_at+400p} {vdd} {dn_at+450p} 0)")
    w("rup up_drive up0 100")
    w("rdn dn_drive dn0 100")
    for k in range(1, 5):
        w(f"vup{k} up{k} 0 0")
        w(f"vdn{k} dn{k} 0 0")
    w("")
    w("* CLOCK GENERATOR")
    w(".include spice/tatrec_clocking.sp")
    w("xclocking iref " + " ".join(BITS) + " " + " ".join(f"up{k}" for k in range(5)) + " "
      + " ".join(f"dn{k}" for k in range(5)) + " cp_en ring_en " + " ".join(f"ph{n}" for n in range(10)) + " clk_word vdd_clocking 0 tatrec_clocking")
    w("")
    w("* SAMPLER AND RETIMER LOADS")
    w("* A 10 mV input keeps the samplers from hanging in metastability at every edge.")
    w(".include spice/tatrec_detector.sp")
    w("vinp inp 0 0.805")
    w("vinn inn 0 0.795")
    dports = " ".join(f"d{i} db{i}" for i in range(5)) + " " + " ".join(f"e{i} eb{i}" for i in range(5))
    w("xdetector inp inn " + " ".join(f"ph{n}" for n in range(10)) + " " + dports + " "
      + " ".join(f"pup{k}" for k in range(5)) + " " + " ".join(f"pdn{k}" for k in range(5)) + " vdd 0 tatrec_detector")
    w("xretimer " + dports + " " + " ".join(f"ph{n}" for n in range(10)) + " clk_word "
      + " ".join(f"data{k}" for k in range(10)) + " " + " ".join(f"edge{k}" for k in range(10)) + " vdd 0 tatrec_retimer")
    w("")
    w(".control")
    w("set num_threads=1")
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

    for name, c, f, tstop, first, last in RUNS:
        if LABEL[name]:
            w(LABEL[name])
        setcode(c, f)
        w("reset")
        w(f"tran 20p {tstop}n")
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
        if name == "lo":
            w('echo "fmin_mhz = $&f_lo"')
        if name == "hi":
            w('echo "fmax_mhz = $&f_hi"')
        w("")

    w("* PUMP UNIT STEP AT MID CODE")
    setcode(64, 32)
    for tag, param in (("up", "up_at"), ("dn", "dn_at")):
        w(f"alterparam {param}=5n")
        w("reset")
        w("tran 20p 17n")
        w(f"meas tran tc_{tag} when v(ph0)=v(half) rise=7")
        w(f"let cp_{tag}_ps = {'' if tag == 'up' else '-'}($tc_mid - tc_{tag})*1e12")
        w(f'echo "cp_{tag}_ps = $&cp_{tag}_ps"')
        w(f"alterparam {param}=100n")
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
    root = output_root("Writes the ring frequency testbench deck.")
    write_file(root, "spice/ring.sp", deck())
