.subckt tatrec_detector inp inn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9
+ d0 db0 d1 db1 d2 db2 d3 db3 d4 db4 e0 eb0 e1 eb1 e2 eb2 e3 eb3 e4 eb4
+ up0 up1 up2 up3 up4 dn0 dn1 dn2 dn3 dn4
+ data0_cap0 data0_cap1 data0_cap2 data0_cap3 data0_cap4 data0_cap5 data0_cap0_b data0_cap1_b data0_cap2_b
+ data0_cap3_b data0_cap4_b data0_cap5_b edge0_cap0 edge0_cap1 edge0_cap2 edge0_cap3 edge0_cap4 edge0_cap5
+ edge0_cap0_b edge0_cap1_b edge0_cap2_b edge0_cap3_b edge0_cap4_b edge0_cap5_b data1_cap0 data1_cap1 data1_cap2
+ data1_cap3 data1_cap4 data1_cap5 data1_cap0_b data1_cap1_b data1_cap2_b data1_cap3_b data1_cap4_b data1_cap5_b
+ edge1_cap0 edge1_cap1 edge1_cap2 edge1_cap3 edge1_cap4 edge1_cap5 edge1_cap0_b edge1_cap1_b edge1_cap2_b
+ edge1_cap3_b edge1_cap4_b edge1_cap5_b data2_cap0 data2_cap1 data2_cap2 data2_cap3 data2_cap4 data2_cap5
+ data2_cap0_b data2_cap1_b data2_cap2_b data2_cap3_b data2_cap4_b data2_cap5_b edge2_cap0 edge2_cap1 edge2_cap2
+ edge2_cap3 edge2_cap4 edge2_cap5 edge2_cap0_b edge2_cap1_b edge2_cap2_b edge2_cap3_b edge2_cap4_b edge2_cap5_b
+ data3_cap0 data3_cap1 data3_cap2 data3_cap3 data3_cap4 data3_cap5 data3_cap0_b data3_cap1_b data3_cap2_b
+ data3_cap3_b data3_cap4_b data3_cap5_b edge3_cap0 edge3_cap1 edge3_cap2 edge3_cap3 edge3_cap4 edge3_cap5
+ edge3_cap0_b edge3_cap1_b edge3_cap2_b edge3_cap3_b edge3_cap4_b edge3_cap5_b data4_cap0 data4_cap1 data4_cap2
+ data4_cap3 data4_cap4 data4_cap5 data4_cap0_b data4_cap1_b data4_cap2_b data4_cap3_b data4_cap4_b data4_cap5_b
+ edge4_cap0 edge4_cap1 edge4_cap2 edge4_cap3 edge4_cap4 edge4_cap5 edge4_cap0_b edge4_cap1_b edge4_cap2_b
+ edge4_cap3_b edge4_cap4_b edge4_cap5_b vdd vss

* SLICES
* Slice i takes its neighbour's data from slice (i+1) mod 5. Each sampler's trim comes as twelve lines, low
* for a unit in use: cap0 to cap5 on the mid side for positive codes, cap0_b to cap5_b on mid_b for negative ones.
xslice0 inp inn ph0 ph1 d1 db1 d0 db0 e0 eb0 up0 dn0 data0_cap0 data0_cap1 data0_cap2 data0_cap3 data0_cap4 data0_cap5
+ data0_cap0_b data0_cap1_b data0_cap2_b data0_cap3_b data0_cap4_b data0_cap5_b edge0_cap0 edge0_cap1 edge0_cap2
+ edge0_cap3 edge0_cap4 edge0_cap5 edge0_cap0_b edge0_cap1_b edge0_cap2_b edge0_cap3_b edge0_cap4_b edge0_cap5_b vdd
+ vss tatrec_slice
xslice1 inp inn ph2 ph3 d2 db2 d1 db1 e1 eb1 up1 dn1 data1_cap0 data1_cap1 data1_cap2 data1_cap3 data1_cap4 data1_cap5
+ data1_cap0_b data1_cap1_b data1_cap2_b data1_cap3_b data1_cap4_b data1_cap5_b edge1_cap0 edge1_cap1 edge1_cap2
+ edge1_cap3 edge1_cap4 edge1_cap5 edge1_cap0_b edge1_cap1_b edge1_cap2_b edge1_cap3_b edge1_cap4_b edge1_cap5_b vdd
+ vss tatrec_slice
xslice2 inp inn ph4 ph5 d3 db3 d2 db2 e2 eb2 up2 dn2 data2_cap0 data2_cap1 data2_cap2 data2_cap3 data2_cap4 data2_cap5
+ data2_cap0_b data2_cap1_b data2_cap2_b data2_cap3_b data2_cap4_b data2_cap5_b edge2_cap0 edge2_cap1 edge2_cap2
+ edge2_cap3 edge2_cap4 edge2_cap5 edge2_cap0_b edge2_cap1_b edge2_cap2_b edge2_cap3_b edge2_cap4_b edge2_cap5_b vdd
+ vss tatrec_slice
xslice3 inp inn ph6 ph7 d4 db4 d3 db3 e3 eb3 up3 dn3 data3_cap0 data3_cap1 data3_cap2 data3_cap3 data3_cap4 data3_cap5
+ data3_cap0_b data3_cap1_b data3_cap2_b data3_cap3_b data3_cap4_b data3_cap5_b edge3_cap0 edge3_cap1 edge3_cap2
+ edge3_cap3 edge3_cap4 edge3_cap5 edge3_cap0_b edge3_cap1_b edge3_cap2_b edge3_cap3_b edge3_cap4_b edge3_cap5_b vdd
+ vss tatrec_slice
xslice4 inp inn ph8 ph9 d0 db0 d4 db4 e4 eb4 up4 dn4 data4_cap0 data4_cap1 data4_cap2 data4_cap3 data4_cap4 data4_cap5
+ data4_cap0_b data4_cap1_b data4_cap2_b data4_cap3_b data4_cap4_b data4_cap5_b edge4_cap0 edge4_cap1 edge4_cap2
+ edge4_cap3 edge4_cap4 edge4_cap5 edge4_cap0_b edge4_cap1_b edge4_cap2_b edge4_cap3_b edge4_cap4_b edge4_cap5_b vdd
+ vss tatrec_slice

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
