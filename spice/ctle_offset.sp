TATREC AFE output offset bench

.include spice/tatrec_afe.sp

.param vcm=0.8

* SUPPLY AND CONTROLS
vsupply vdd 0 {vdd}
vboost0 boost0 0 {vdd}
vboost1 boost1 0 {vdd}

* DAC REFERENCE PIN
vdac iref_dac 0 {vdd-0.5}

* LINE AT REST
* Both legs of the bench driver sit at the line common mode behind their own 50 ohm.
vline line 0 {vcm}
rlinep line rxp 50
rlinen line rxn 50

xafe rxp rxn boost0 boost1 0 outp outn iref_dac vdd 0 tatrec_afe

* SAMPLER LOAD ESTIMATE
csamplep outp 0 80f
csamplen outn 0 80f

.control
set num_threads=1

op
let ctle_offset_mv = (v(outp)-v(outn))*1000
let ctle_mid_offset_mv = (v(xafe.midp)-v(xafe.midn))*1000
let ctle_out_cm_v = (v(outp)+v(outn))/2
echo "ctle_offset_mv = $&ctle_offset_mv"
echo "ctle_mid_offset_mv = $&ctle_mid_offset_mv"
echo "ctle_out_cm_v = $&ctle_out_cm_v"
.endc

.end
