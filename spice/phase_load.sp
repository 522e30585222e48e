.subckt phase_load inp inn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 clk_word vdd vss

* SLICES
* Their UP and DN outputs stay inside so that the bench alone drives the pump. Every trim is at code 0, its
* lines at vdd.
xdetector inp inn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 d0 db0 d1 db1 d2 db2 d3 db3 d4 db4 e0 eb0 e1 eb1
+ e2 eb2 e3 eb3 e4 eb4 slice_up0 slice_up1 slice_up2 slice_up3 slice_up4 slice_dn0 slice_dn1 slice_dn2
+ slice_dn3 slice_dn4
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vss tatrec_detector

* RETIMER
xretimer d0 db0 d1 db1 d2 db2 d3 db3 d4 db4 e0 eb0 e1 eb1 e2 eb2 e3 eb3 e4 eb4 ph0 ph1 ph2 ph3 ph4 ph5 ph6
+ ph7 ph8 ph9 clk_word data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 edge0 edge1 edge2 edge3
+ edge4 edge5 edge6 edge7 edge8 edge9 vdd vss tatrec_retimer

.ends phase_load
