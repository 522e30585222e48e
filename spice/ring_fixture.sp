.subckt ring_fixture coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 fine0 fine1 fine2 fine3 fine4 fine5
+ up0 up1 up2 up3 up4 dn0 dn1 dn2 dn3 dn4 cp_en ring_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9
+ clk_word vdd_clocking vdd vss

* BIAS
* The CTLE tail bias is left open here, as only iref_dac reaches the ring.
xbias bias_vbn iref vdd vss tatrec_bias

* CLOCK GENERATOR
xclocking iref coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 fine0 fine1 fine2 fine3 fine4 fine5
+ up0 up1 up2 up3 up4 dn0 dn1 dn2 dn3 dn4 cp_en ring_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 clk_word
+ vdd_clocking vss tatrec_clocking

.ends ring_fixture
