.subckt tatrec_clocking iref coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 fine0 fine1 fine2 fine3 fine4 fine5 up0 up1 up2 up3 up4 dn0 dn1 dn2 dn3 dn4 cp_en ring_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 clk_word vdd vss

* CURRENT DACS AND CHARGE PUMP
xidac iref coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 fine0 fine1 fine2 fine3 fine4 fine5 ctl vbp vbn vdd vss tatrec_idac
xcp up0 up1 up2 up3 up4 dn0 dn1 dn2 dn3 dn4 cp_en ctl vdd vss tatrec_cp

* RING
xring ctl ring_en r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 vdd vss tatrec_ring

* PHASE BUFFERS
xbuf0 r0 ph0 vdd vss tatrec_clkbuf
xbuf1 r1 ph1 vdd vss tatrec_clkbuf
xbuf2 r2 ph2 vdd vss tatrec_clkbuf
xbuf3 r3 ph3 vdd vss tatrec_clkbuf
xbuf4 r4 ph4 vdd vss tatrec_clkbuf
xbuf5 r5 ph5 vdd vss tatrec_clkbuf
xbuf6 r6 ph6 vdd vss tatrec_clkbuf
xbuf7 r7 ph7 vdd vss tatrec_clkbuf
xbuf8 r8 ph8 vdd vss tatrec_clkbuf
xbuf9 r9 ph9 vdd vss tatrec_clkbuf

* WORD CLOCK
xdiv ph0 clk_word vdd vss tatrec_div2

* WIRE ESTIMATES
* ctl runs 100 um from the DAC and pump to the ring, at 0.2 fF/um
cw_ctl ctl vss 20f
* each phase line runs 100 um from its buffer to its slice and the retimer, at 0.2 fF/um
cw_ph0 ph0 vss 20f
cw_ph1 ph1 vss 20f
cw_ph2 ph2 vss 20f
cw_ph3 ph3 vss 20f
cw_ph4 ph4 vss 20f
cw_ph5 ph5 vss 20f
cw_ph6 ph6 vss 20f
cw_ph7 ph7 vss 20f
cw_ph8 ph8 vss 20f
cw_ph9 ph9 vss 20f

.ends tatrec_clocking
