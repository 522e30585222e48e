TATREC bias cell: DAC reference current at the operating point and after a slow and a fast supply ramp

* SUPPLY
* One instance gives all three figures, so they share one mismatch draw. The operating point takes the
* source's value at time zero, which vfloor sets to vdd until the ramps.
.param vfloor={vdd} ramp=100u
vdd vdd 0 pwl(0 {vfloor} {ramp} {vdd})

* INTEGRATION
* Gear, because with the trapezoidal rule the diode's current still rings from point to point 20 us after
* the fast ramp (2 % at ss_cold), and some slow ramps stop on a time step too small at Q1.
.option method=gear

* BIAS CELL INTO THE DAC'S REFERENCE DIODE
xbias vbn iref vdd 0 tatrec_bias
vsense vdd diode_top 0
xdiode iref iref diode_top diode_top sg13_lv_pmos w=0.5u l=2.0u ng=1 m=100

* RPPD SAMPLE
* 47.5 squares at 10 uA, to give the reference current against the resistor that sets it.
irsense 0 rsense 10u
xrsense rsense 0 0 rppd w=1e-6 l=47.5e-6 m=1 b=0

.control
set num_threads=1

* OPERATING POINT
op
let iref_ua = i(vsense)*1e6
let rppd_ohm_sq = v(rsense)/10u/47.5
let iref_rppd_mv = iref_ua*rppd_ohm_sq*47.5e-3
echo "iref_ua = $&iref_ua"
echo "rppd_ohm_sq = $&rppd_ohm_sq"
echo "iref_rppd_mv = $&iref_rppd_mv"
set op_ua = $&iref_ua

* START-UP AT REST
* The comparator's margin (vbe_one over Q3's vbe_ref) and the gate of M7, which must sit at 0 V.
let sense_margin_mv = (v(xbias.vbe_one) - v(xbias.vbe_ref))*1e3
let start_gate_mv = v(xbias.start)*1e3
echo "sense_margin_mv = $&sense_margin_mv"
echo "start_gate_mv = $&start_gate_mv"

* SLOW RAMP
* 100 us from zero, then 20 us to settle. The 200 ns step does not resolve the start-up's chatter below
* about 1 V, which has ended long before the figure is read.
alterparam vfloor=0
reset
tran 200n 120u
meas tran slow_end find i(vsense) at=120u
let start_slow_ua = slow_end*1e6
echo "start_slow_ua = $&start_slow_ua"
set slow_ua = $&start_slow_ua

* FAST RAMP
alterparam ramp=1n
reset
tran 50n 20u
meas tran fast_end find i(vsense) at=20u
let start_fast_ua = fast_end*1e6
echo "start_fast_ua = $&start_fast_ua"

* START FIGURES
* Each analysis opens a plot of its own, so the earlier figures come back as variables.
let start_ua = $slow_ua
if start_fast_ua < start_ua
  let start_ua = start_fast_ua
end
let start_error_pct = 100*(start_ua - $op_ua)/$op_ua
echo "start_ua = $&start_ua"
echo "start_error_pct = $&start_error_pct"
.endc

.end
