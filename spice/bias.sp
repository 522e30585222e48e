TATREC bias cell: DAC reference current at the operating point and after a supply ramp

* SUPPLIES
vdd vdd 0 {vdd}
vramp vdd_ramp 0 pwl(0 0 2u {vdd})

* BIAS CELL INTO THE DAC'S REFERENCE DIODE
xbias vbn iref vdd 0 tatrec_bias
vsense vdd diode_top 0
xdiode iref iref diode_top diode_top sg13_lv_pmos w=0.5u l=2.0u ng=1 m=100

* THE SAME ON A SUPPLY RAMPED FROM ZERO
xramped vbn_ramped iref_ramped vdd_ramp 0 tatrec_bias
vsense_ramped vdd_ramp ramped_top 0
xdiode_ramped iref_ramped iref_ramped ramped_top ramped_top sg13_lv_pmos w=0.5u l=2.0u ng=1 m=100

* RPPD SAMPLE
* 47.5 squares at 10 uA, to give the reference current against the resistor that sets it.
irsense 0 rsense 10u
xrsense rsense 0 0 rppd w=1e-6 l=47.5e-6 m=1 b=0

.control
set num_threads=1
op
let iref_ua = i(vsense)*1e6
let rppd_ohm_sq = v(rsense)/10u/47.5
let iref_rppd_mv = iref_ua*rppd_ohm_sq*47.5e-3
echo "iref_ua = $&iref_ua"
echo "rppd_ohm_sq = $&rppd_ohm_sq"
echo "iref_rppd_mv = $&iref_rppd_mv"
set iref_op = $&iref_ua

tran 10n 20u
meas tran ramped find i(vsense_ramped) at=19u
let start_error_pct = 100*(ramped*1e6 - $iref_op)/$iref_op
echo "start_error_pct = $&start_error_pct"
.endc

.end
