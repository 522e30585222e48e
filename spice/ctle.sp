TATREC AFE small-signal bench

.include spice/tatrec_afe.sp

.param code0=1 code1=1 vcm=0.8

* SUPPLY AND CONTROLS
vsupply vdd 0 {vdd}
vboost0 boost0 0 {vdd*code0}
vboost1 boost1 0 {vdd*code1}

* DAC REFERENCE PIN
* Holds iref_dac where the IDAC diode would sit, and measures the current it sinks.
vdac dac 0 {vdd-0.5}
vdacmeter dac iref_dac 0

* LINE DRIVER
vlinep linep 0 dc {vcm} ac 0.5
vlinen linen 0 dc {vcm} ac 0.5 180
rlinep linep rxp 50
rlinen linen rxn 50

xafe rxp rxn boost0 boost1 outp outn iref_dac vdd 0 tatrec_afe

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
.endc

.end
