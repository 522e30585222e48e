.subckt tatrec_lane rxp rxn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 fine0 fine1 fine2 fine3
+ fine4 fine5 boost0 boost1 cp_en ring_en cal_zero data0_cap0 data0_cap1 data0_cap2 data0_cap3 data0_cap4 data0_cap5
+ data0_cap0_b data0_cap1_b data0_cap2_b data0_cap3_b data0_cap4_b data0_cap5_b edge0_cap0 edge0_cap1 edge0_cap2
+ edge0_cap3 edge0_cap4 edge0_cap5 edge0_cap0_b edge0_cap1_b edge0_cap2_b edge0_cap3_b edge0_cap4_b edge0_cap5_b
+ data1_cap0 data1_cap1 data1_cap2 data1_cap3 data1_cap4 data1_cap5 data1_cap0_b data1_cap1_b data1_cap2_b
+ data1_cap3_b data1_cap4_b data1_cap5_b edge1_cap0 edge1_cap1 edge1_cap2 edge1_cap3 edge1_cap4 edge1_cap5
+ edge1_cap0_b edge1_cap1_b edge1_cap2_b edge1_cap3_b edge1_cap4_b edge1_cap5_b data2_cap0 data2_cap1 data2_cap2
+ data2_cap3 data2_cap4 data2_cap5 data2_cap0_b data2_cap1_b data2_cap2_b data2_cap3_b data2_cap4_b data2_cap5_b
+ edge2_cap0 edge2_cap1 edge2_cap2 edge2_cap3 edge2_cap4 edge2_cap5 edge2_cap0_b edge2_cap1_b edge2_cap2_b
+ edge2_cap3_b edge2_cap4_b edge2_cap5_b data3_cap0 data3_cap1 data3_cap2 data3_cap3 data3_cap4 data3_cap5
+ data3_cap0_b data3_cap1_b data3_cap2_b data3_cap3_b data3_cap4_b data3_cap5_b edge3_cap0 edge3_cap1 edge3_cap2
+ edge3_cap3 edge3_cap4 edge3_cap5 edge3_cap0_b edge3_cap1_b edge3_cap2_b edge3_cap3_b edge3_cap4_b edge3_cap5_b
+ data4_cap0 data4_cap1 data4_cap2 data4_cap3 data4_cap4 data4_cap5 data4_cap0_b data4_cap1_b data4_cap2_b
+ data4_cap3_b data4_cap4_b data4_cap5_b edge4_cap0 edge4_cap1 edge4_cap2 edge4_cap3 edge4_cap4 edge4_cap5
+ edge4_cap0_b edge4_cap1_b edge4_cap2_b edge4_cap3_b edge4_cap4_b edge4_cap5_b data0 data1 data2 data3 data4 data5
+ data6 data7 data8 data9 edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 edge8 edge9 clk_word vdd vss

* ANALOG FRONT END
xafe rxp rxn boost0 boost1 cal_zero outp outn iref_dac vdd vss tatrec_afe

* DETECTOR
xdet outp outn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 d0 db0 d1 db1 d2 db2 d3 db3 d4 db4 e0 eb0 e1 eb1 e2 eb2
+ e3 eb3 e4 eb4 up0 up1 up2 up3 up4 dn0 dn1 dn2 dn3 dn4 data0_cap0 data0_cap1 data0_cap2 data0_cap3 data0_cap4
+ data0_cap5 data0_cap0_b data0_cap1_b data0_cap2_b data0_cap3_b data0_cap4_b data0_cap5_b edge0_cap0 edge0_cap1
+ edge0_cap2 edge0_cap3 edge0_cap4 edge0_cap5 edge0_cap0_b edge0_cap1_b edge0_cap2_b edge0_cap3_b edge0_cap4_b
+ edge0_cap5_b data1_cap0 data1_cap1 data1_cap2 data1_cap3 data1_cap4 data1_cap5 data1_cap0_b data1_cap1_b
+ data1_cap2_b data1_cap3_b data1_cap4_b data1_cap5_b edge1_cap0 edge1_cap1 edge1_cap2 edge1_cap3 edge1_cap4
+ edge1_cap5 edge1_cap0_b edge1_cap1_b edge1_cap2_b edge1_cap3_b edge1_cap4_b edge1_cap5_b data2_cap0 data2_cap1
+ data2_cap2 data2_cap3 data2_cap4 data2_cap5 data2_cap0_b data2_cap1_b data2_cap2_b data2_cap3_b data2_cap4_b
+ data2_cap5_b edge2_cap0 edge2_cap1 edge2_cap2 edge2_cap3 edge2_cap4 edge2_cap5 edge2_cap0_b edge2_cap1_b
+ edge2_cap2_b edge2_cap3_b edge2_cap4_b edge2_cap5_b data3_cap0 data3_cap1 data3_cap2 data3_cap3 data3_cap4
+ data3_cap5 data3_cap0_b data3_cap1_b data3_cap2_b data3_cap3_b data3_cap4_b data3_cap5_b edge3_cap0 edge3_cap1
+ edge3_cap2 edge3_cap3 edge3_cap4 edge3_cap5 edge3_cap0_b edge3_cap1_b edge3_cap2_b edge3_cap3_b edge3_cap4_b
+ edge3_cap5_b data4_cap0 data4_cap1 data4_cap2 data4_cap3 data4_cap4 data4_cap5 data4_cap0_b data4_cap1_b
+ data4_cap2_b data4_cap3_b data4_cap4_b data4_cap5_b edge4_cap0 edge4_cap1 edge4_cap2 edge4_cap3 edge4_cap4
+ edge4_cap5 edge4_cap0_b edge4_cap1_b edge4_cap2_b edge4_cap3_b edge4_cap4_b edge4_cap5_b vdd vss tatrec_detector

* CLOCKING
xclk iref_dac coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 fine0 fine1 fine2 fine3 fine4 fine5 up0
+ up1 up2 up3 up4 dn0 dn1 dn2 dn3 dn4 cp_en ring_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 clk_word vdd vss
+ tatrec_clocking

* RETIMER
xret d0 db0 d1 db1 d2 db2 d3 db3 d4 db4 e0 eb0 e1 eb1 e2 eb2 e3 eb3 e4 eb4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8
+ ph9 clk_word data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 edge0 edge1 edge2 edge3 edge4 edge5
+ edge6 edge7 edge8 edge9 vdd vss tatrec_retimer

.ends
