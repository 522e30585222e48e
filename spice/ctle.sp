TATREC AFE small-signal bench

.include spice/tatrec_afe.sp

.param code0=1 code1=1 vcm=0.8 leg=0.3 bypass=1e12

* SUPPLY AND CONTROLS
vsupply vdd 0 {vdd}
vboost0 boost0 0 {vdd*code0}
vboost1 boost1 0 {vdd*code1}

* DAC REFERENCE PIN
* Holds iref_dac where the IDAC diode would sit, and measures the current it sinks.
vdac dac 0 {vdd-0.5}
vdacmeter dac iref_dac 0

* LINE DRIVER AND PADS
* The transient is the training pattern (five ones, five zeros) at full swing, 0.3 V a leg open circuit, 60 ps edges.
vlinep linep 0 dc {vcm} ac 0.5 pulse({vcm-leg} {vcm+leg} 0 60p 60p {2n-60p} 4n)
vlinen linen 0 dc {vcm} ac 0.5 180 pulse({vcm+leg} {vcm-leg} 0 60p 60p {2n-60p} 4n)
rlinep linep rxp 50
rlinen linen rxn 50
cpadp rxp 0 200f
cpadn rxn 0 200f

* CALIBRATION ZERO
* Low for the operating point and every ac run, raised at 1 ns in the transient.
vcal_zero cal_zero_src 0 pwl(0 0 1n 0 1.1n {vdd})
rcal_zero cal_zero_src cal_zero 200

xafe rxp rxn boost0 boost1 cal_zero outp outn iref_dac vdd 0 tatrec_afe

* GATE BYPASS
* Open except in the loss run. A top-level element reaches a node inside xafe by its flattened name.
rbypassp rxp xafe.gatep {bypass}
rbypassn rxn xafe.gaten {bypass}

* SAMPLER LOAD ESTIMATE
* ten StrongARM inputs at 8 fF each on every output
csamplep outp 0 80f
csamplen outn 0 80f

.control
set num_threads=1

op
let supply_current = -i(vsupply)
let afe_power_mw = supply_current*v(vdd)*1000
let iref_dac_ua = i(vdacmeter)*1e6
let ctle_out_cm_v = (v(outp)+v(outn))/2
let ctle_mid_cm_v = (v(xafe.midp)+v(xafe.midn))/2
let ctle_offset_mv = (v(outp)-v(outn))*1000
echo "afe_power_mw = $&afe_power_mw"
echo "iref_dac_ua = $&iref_dac_ua"
echo "ctle_out_cm_v = $&ctle_out_cm_v"
echo "ctle_mid_cm_v = $&ctle_mid_cm_v"
echo "ctle_offset_mv = $&ctle_offset_mv"

* TAIL HEADROOM
let ctle_tail1_vds_v = min(v(xafe.xctle1.source_p), v(xafe.xctle1.source_n))
let ctle_tail2_vds_v = min(v(xafe.xctle2.source_p), v(xafe.xctle2.source_n))
echo "ctle_tail1_vds_v = $&ctle_tail1_vds_v"
echo "ctle_tail2_vds_v = $&ctle_tail2_vds_v"

* BOOST 3
ac dec 40 1e6 2e10
let vin = v(rxp)-v(rxn)
let term = mag(vin/i(vlinep))
let gain = db((v(outp)-v(outn))/vin)
let stage1 = db((v(xafe.midp)-v(xafe.midn))/vin)
meas ac term_ohm find term at=1e6
meas ac dc3 find gain at=1e6
meas ac hf3 find gain at=1.25e9
meas ac stage1_dc find stage1 at=1e6
meas ac stage1_hf find stage1 at=1.25e9
meas ac top3 max gain
let edge = top3-0.1
meas ac rise3 when gain=edge rise=1
meas ac fall3 when gain=edge fall=last
let ctle_peak_db = hf3-dc3
let ctle_peak_ghz = sqrt(rise3*fall3)/1e9
let ctle_stage1_peak_db = stage1_hf-stage1_dc
echo "term_ohm = $&term_ohm"
echo "ctle_dc_gain_db = $&dc3"
echo "ctle_peak_db = $&ctle_peak_db"
echo "ctle_peak_ghz = $&ctle_peak_ghz"
echo "ctle_stage1_peak_db = $&ctle_stage1_peak_db"

* BOOST 2
alterparam code0=0
reset
ac dec 40 1e6 2e10
let gain = db((v(outp)-v(outn))/(v(rxp)-v(rxn)))
meas ac dc2 find gain at=1e6
meas ac hf2 find gain at=1.25e9
let ctle_peak_boost2_db = hf2-dc2
echo "ctle_peak_boost2_db = $&ctle_peak_boost2_db"

* BOOST 1
alterparam code0=1
alterparam code1=0
reset
ac dec 40 1e6 2e10
let gain = db((v(outp)-v(outn))/(v(rxp)-v(rxn)))
meas ac dc1 find gain at=1e6
meas ac hf1 find gain at=1.25e9
let ctle_peak_boost1_db = hf1-dc1
echo "ctle_peak_boost1_db = $&ctle_peak_boost1_db"

* BOOST 0
alterparam code0=0
reset
ac dec 40 1e6 2e10
let gain = db((v(outp)-v(outn))/(v(rxp)-v(rxn)))
meas ac dc0 find gain at=1e6
meas ac hf0 find gain at=1.25e9
let ctle_peak_boost0_db = hf0-dc0
echo "ctle_peak_boost0_db = $&ctle_peak_boost0_db"

* SERIES GATE LOSS AT TOP BOOST
* Taken from the pad and from the line driver, whose figure also holds the gates' load on the pad.
alterparam code0=1
alterparam code1=1
reset
ac lin 1 1.25e9 1.25e9
let gain_pad = db((v(outp)-v(outn))/(v(rxp)-v(rxn)))
let gain_line = db((v(outp)-v(outn))/(v(linep)-v(linen)))
set gated_pad = "$&gain_pad"
set gated_line = "$&gain_line"
alterparam bypass=1m
reset
ac lin 1 1.25e9 1.25e9
let zero_gate_loss_db = db((v(outp)-v(outn))/(v(rxp)-v(rxn))) - $gated_pad
let zero_gate_line_loss_db = db((v(outp)-v(outn))/(v(linep)-v(linen))) - $gated_line
echo "zero_gate_loss_db = $&zero_gate_loss_db"
echo "zero_gate_line_loss_db = $&zero_gate_line_loss_db"

* ZERO UNDER THE TRAINING PATTERN
* The peak is taken over a whole pattern period from 8 ns after cal_zero rises.
alterparam bypass=1e12
reset
tran 10p 13n
let zero_diff = abs(v(xafe.gatep)-v(xafe.gaten))
meas tran zero_peak max zero_diff from=9n to=13n
meas tran zero_quiet when zero_diff=0.2m fall=last
let zero_leak_mv = zero_peak*1000
let zero_settle_ns = zero_quiet*1e9-1
echo "zero_leak_mv = $&zero_leak_mv"
echo "zero_settle_ns = $&zero_settle_ns"
.endc

.end
