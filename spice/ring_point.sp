TATREC ring block at one code, then with one pump unit held up and down

.include spice/tatrec_clocking.sp
.include spice/tatrec_detector.sp
.include spice/ring_fixture.sp
.include spice/code_sources.sp

* The bench sets coarse, fine and pump in ring_point.param, and includes there the definition of phase_load: the
* slices and retimer (phase_load.sp) for the check at the handed codes, or their clock inputs as capacitors
* (phase_load_caps.sp) for the model's points. With pump=1 the UP unit is held on from up_at and the DN unit from
* dn_at, each for 1.5 ns of settling and then 7.5 ns, three periods at 400 MHz, so that every window holds at least
* three rising edges whatever the ring's phase.
.include ring_point.param
.param up_at=9n dn_at=18n
.csparam stop_time={10.6n + pump*16.4n}

* SUPPLIES
vsupply vdd 0 {vdd}
vclocking vdd_clocking 0 {vdd}

* CODES
vcoarse_code coarse_code 0 {coarse}
vfine_code fine_code 0 {fine}
xcodes coarse_code fine_code coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 fine0 fine1 fine2 fine3
+ fine4 fine5 0 code_bits

* ENABLES
vring_en ring_en_drive 0 pwl(0 0 0.5n 0 0.55n {vdd})
rring_en ring_en_drive ring_en 200
vcp_en cp_en_drive 0 {pump*vdd}
rcp_en cp_en_drive cp_en 200

* PUMP UNIT 0
vup up_drive 0 pwl(0 0 {up_at} 0 {up_at+50p} {pump*vdd} {dn_at} {pump*vdd} {dn_at+50p} 0)
vdn dn_drive 0 pwl(0 0 {dn_at} 0 {dn_at+50p} {pump*vdd})
rup up_drive up0 200
rdn dn_drive dn0 200
vup1 up1 0 0
vup2 up2 0 0
vup3 up3 0 0
vup4 up4 0 0
vdn1 dn1 0 0
vdn2 dn2 0 0
vdn3 dn3 0 0
vdn4 dn4 0 0

* SLICE INPUTS
* 10 mV apart, so that no sampler of the phase load hangs at its balance point.
vinp inp 0 0.805
vinn inn 0 0.795

* RING BLOCK
xring coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 fine0 fine1 fine2 fine3 fine4 fine5
+ up0 up1 up2 up3 up4 dn0 dn1 dn2 dn3 dn4 cp_en ring_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9
+ clk_word vdd_clocking vdd 0 ring_fixture
xload inp inn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 clk_word vdd 0 phase_load

* The steered DAC's operating point can fail to converge at some codes (every gmin and source step fails), so
* every node gets 1 Tohm to ground, far below any current that the ring or DAC draws.
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 20p $&stop_time
linearize v(ph0)
wrdata ring_point.txt v(ph0)
.endc

.end
