.subckt tatrec_detector inp inn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 d0 db0 d1 db1 d2 db2 d3 db3 d4 db4 e0
+ eb0 e1 eb1 e2 eb2 e3 eb3 e4 eb4 up0 up1 up2 up3 up4 dn0 dn1 dn2 dn3 dn4 data0_trim_sign data0_trim0
+ data0_trim1 data0_trim2 data0_trim3 data0_trim4 edge0_trim_sign edge0_trim0 edge0_trim1 edge0_trim2
+ edge0_trim3 edge0_trim4 data1_trim_sign data1_trim0 data1_trim1 data1_trim2 data1_trim3 data1_trim4
+ edge1_trim_sign edge1_trim0 edge1_trim1 edge1_trim2 edge1_trim3 edge1_trim4 data2_trim_sign data2_trim0
+ data2_trim1 data2_trim2 data2_trim3 data2_trim4 edge2_trim_sign edge2_trim0 edge2_trim1 edge2_trim2
+ edge2_trim3 edge2_trim4 data3_trim_sign data3_trim0 data3_trim1 data3_trim2 data3_trim3 data3_trim4
+ edge3_trim_sign edge3_trim0 edge3_trim1 edge3_trim2 edge3_trim3 edge3_trim4 data4_trim_sign data4_trim0
+ data4_trim1 data4_trim2 data4_trim3 data4_trim4 edge4_trim_sign edge4_trim0 edge4_trim1 edge4_trim2
+ edge4_trim3 edge4_trim4 vdd vss

* SLICES
* Slice i takes its neighbour's data from slice (i+1) mod 5.
xslice0 inp inn ph0 ph1 d1 db1 d0 db0 e0 eb0 up0 dn0 data0_trim_sign data0_trim0 data0_trim1 data0_trim2
+ data0_trim3 data0_trim4 edge0_trim_sign edge0_trim0 edge0_trim1 edge0_trim2 edge0_trim3 edge0_trim4 vdd vss
+ tatrec_slice
xslice1 inp inn ph2 ph3 d2 db2 d1 db1 e1 eb1 up1 dn1 data1_trim_sign data1_trim0 data1_trim1 data1_trim2
+ data1_trim3 data1_trim4 edge1_trim_sign edge1_trim0 edge1_trim1 edge1_trim2 edge1_trim3 edge1_trim4 vdd vss
+ tatrec_slice
xslice2 inp inn ph4 ph5 d3 db3 d2 db2 e2 eb2 up2 dn2 data2_trim_sign data2_trim0 data2_trim1 data2_trim2
+ data2_trim3 data2_trim4 edge2_trim_sign edge2_trim0 edge2_trim1 edge2_trim2 edge2_trim3 edge2_trim4 vdd vss
+ tatrec_slice
xslice3 inp inn ph6 ph7 d4 db4 d3 db3 e3 eb3 up3 dn3 data3_trim_sign data3_trim0 data3_trim1 data3_trim2
+ data3_trim3 data3_trim4 edge3_trim_sign edge3_trim0 edge3_trim1 edge3_trim2 edge3_trim3 edge3_trim4 vdd vss
+ tatrec_slice
xslice4 inp inn ph8 ph9 d0 db0 d4 db4 e4 eb4 up4 dn4 data4_trim_sign data4_trim0 data4_trim1 data4_trim2
+ data4_trim3 data4_trim4 edge4_trim_sign edge4_trim0 edge4_trim1 edge4_trim2 edge4_trim3 edge4_trim4 vdd vss
+ tatrec_slice

* WIRE ESTIMATES
* input lines run past ten samplers, 200 um at 0.2 fF/um
cw_inp inp vss 40f
cw_inn inn vss 40f
* neighbour data lines, 100 um at 0.2 fF/um
cw_d0 d0 vss 20f
cw_db0 db0 vss 20f
cw_d1 d1 vss 20f
cw_db1 db1 vss 20f
cw_d2 d2 vss 20f
cw_db2 db2 vss 20f
cw_d3 d3 vss 20f
cw_db3 db3 vss 20f
cw_d4 d4 vss 20f
cw_db4 db4 vss 20f
.ends
