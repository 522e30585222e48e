.subckt tatrec_lane rxp rxn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 fine0 fine1 fine2 fine3
+ fine4 fine5 boost0 boost1 cp_en ring_en cal_zero data0_trim_sign data0_trim0 data0_trim1 data0_trim2
+ data0_trim3 data0_trim4 edge0_trim_sign edge0_trim0 edge0_trim1 edge0_trim2 edge0_trim3 edge0_trim4
+ data1_trim_sign data1_trim0 data1_trim1 data1_trim2 data1_trim3 data1_trim4 edge1_trim_sign edge1_trim0
+ edge1_trim1 edge1_trim2 edge1_trim3 edge1_trim4 data2_trim_sign data2_trim0 data2_trim1 data2_trim2
+ data2_trim3 data2_trim4 edge2_trim_sign edge2_trim0 edge2_trim1 edge2_trim2 edge2_trim3 edge2_trim4
+ data3_trim_sign data3_trim0 data3_trim1 data3_trim2 data3_trim3 data3_trim4 edge3_trim_sign edge3_trim0
+ edge3_trim1 edge3_trim2 edge3_trim3 edge3_trim4 data4_trim_sign data4_trim0 data4_trim1 data4_trim2
+ data4_trim3 data4_trim4 edge4_trim_sign edge4_trim0 edge4_trim1 edge4_trim2 edge4_trim3 edge4_trim4 data0
+ data1 data2 data3 data4 data5 data6 data7 data8 data9 edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 edge8
+ edge9 clk_word vdd vss

* ANALOG FRONT END
xafe rxp rxn boost0 boost1 cal_zero outp outn iref_dac vdd vss tatrec_afe

* DETECTOR
xdet outp outn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 d0 db0 d1 db1 d2 db2 d3 db3 d4 db4 e0 eb0 e1 eb1 e2 eb2
+ e3 eb3 e4 eb4 up0 up1 up2 up3 up4 dn0 dn1 dn2 dn3 dn4 data0_trim_sign data0_trim0 data0_trim1 data0_trim2
+ data0_trim3 data0_trim4 edge0_trim_sign edge0_trim0 edge0_trim1 edge0_trim2 edge0_trim3 edge0_trim4
+ data1_trim_sign data1_trim0 data1_trim1 data1_trim2 data1_trim3 data1_trim4 edge1_trim_sign edge1_trim0
+ edge1_trim1 edge1_trim2 edge1_trim3 edge1_trim4 data2_trim_sign data2_trim0 data2_trim1 data2_trim2
+ data2_trim3 data2_trim4 edge2_trim_sign edge2_trim0 edge2_trim1 edge2_trim2 edge2_trim3 edge2_trim4
+ data3_trim_sign data3_trim0 data3_trim1 data3_trim2 data3_trim3 data3_trim4 edge3_trim_sign edge3_trim0
+ edge3_trim1 edge3_trim2 edge3_trim3 edge3_trim4 data4_trim_sign data4_trim0 data4_trim1 data4_trim2
+ data4_trim3 data4_trim4 edge4_trim_sign edge4_trim0 edge4_trim1 edge4_trim2 edge4_trim3 edge4_trim4 vdd vss
+ tatrec_detector

* CLOCKING
xclk iref_dac coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 fine0 fine1 fine2 fine3 fine4 fine5 up0
+ up1 up2 up3 up4 dn0 dn1 dn2 dn3 dn4 cp_en ring_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 clk_word vdd vss
+ tatrec_clocking

* RETIMER
xret d0 db0 d1 db1 d2 db2 d3 db3 d4 db4 e0 eb0 e1 eb1 e2 eb2 e3 eb3 e4 eb4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8
+ ph9 clk_word data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 edge0 edge1 edge2 edge3 edge4 edge5
+ edge6 edge7 edge8 edge9 vdd vss tatrec_retimer

.ends
