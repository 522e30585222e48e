TATREC current DAC into the held ring, every coarse code at fine 32 and every fine code at coarse 64

.include spice/code_sources.sp

* The bench runs the deck three times side by side (coarse 0 to 63, coarse 64 to 127, fine 0 to 63), setting
* sweep_coarse, first_code and last_code in dac_sweep.param.
.include dac_sweep.param
.csparam sweep_coarse={sweep_coarse}
.csparam first_code={first_code}
.csparam last_code={last_code}

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
xbias bias_vbn iref vdd 0 tatrec_bias

* CODES
vcoarse_code coarse_code 0 64
vfine_code fine_code 0 32
xcodes coarse_code fine_code coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 fine0 fine1 fine2 fine3
+ fine4 fine5 0 code_bits

* DAC AND PUMP
* The meter carries the current of both into the ring's control node.
xidac iref coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 fine0 fine1 fine2 fine3 fine4 fine5 dac_out
+ vbp vbn vdd 0 tatrec_idac
xcp 0 0 0 0 0 0 0 0 0 0 0 dac_out vdd 0 tatrec_cp
vmeter dac_out ctl 0

* HELD RING
xring ctl 0 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 vdd 0 tatrec_ring

* The steered DAC's operating point can fail to converge at some codes (every gmin and source step fails), so
* every node gets 1 Tohm to ground, far below any current that the ring or DAC draws.
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
if sweep_coarse > 0.5
  dc vcoarse_code $&first_code $&last_code 1
  let coarse_ua = i(vmeter) * 1e6
  wrdata dac_coarse.txt coarse_ua
else
  dc vfine_code $&first_code $&last_code 1
  let fine_ua = i(vmeter) * 1e6
  wrdata dac_fine.txt fine_ua
end
.endc

.end
