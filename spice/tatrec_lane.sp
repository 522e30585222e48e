.subckt tatrec_lane rxp rxn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 fine0 fine1 fine2 fine3
+ fine4 fine5 boost0 boost1 cp_en ring_en cal_zero data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 edge8 edge9 clk_word vdd vss

* ANALOG FRONT END
xafe rxp rxn boost0 boost1 cal_zero outp outn iref_dac vdd vss tatrec_afe

* DETECTOR
xdet outp outn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 d0 db0 d1 db1 d2 db2 d3 db3 d4 db4 e0 eb0 e1 eb1 e2 eb2
+ e3 eb3 e4 eb4 up0 up1 up2 up3 up4 dn0 dn1 dn2 dn3 dn4 vdd vss tatrec_detector

* CLOCKING
xclk iref_dac coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 fine0 fine1 fine2 fine3 fine4 fine5 up0
+ up1 up2 up3 up4 dn0 dn1 dn2 dn3 dn4 cp_en ring_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 clk_word vdd vss
+ tatrec_clocking

* RETIMER
xret d0 db0 d1 db1 d2 db2 d3 db3 d4 db4 e0 eb0 e1 eb1 e2 eb2 e3 eb3 e4 eb4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8
+ ph9 clk_word data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 edge0 edge1 edge2 edge3 edge4 edge5
+ edge6 edge7 edge8 edge9 vdd vss tatrec_retimer

.ends
