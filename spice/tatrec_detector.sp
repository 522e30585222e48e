.subckt tatrec_detector inp inn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9
+ d0 db0 d1 db1 d2 db2 d3 db3 d4 db4 e0 eb0 e1 eb1 e2 eb2 e3 eb3 e4 eb4
+ up0 up1 up2 up3 up4 dn0 dn1 dn2 dn3 dn4 vdd vss

* SLICES
* Slice i takes its neighbour's data from slice (i+1) mod 5.
xslice0 inp inn ph0 ph1 d1 db1 d0 db0 e0 eb0 up0 dn0 vdd vss tatrec_slice
xslice1 inp inn ph2 ph3 d2 db2 d1 db1 e1 eb1 up1 dn1 vdd vss tatrec_slice
xslice2 inp inn ph4 ph5 d3 db3 d2 db2 e2 eb2 up2 dn2 vdd vss tatrec_slice
xslice3 inp inn ph6 ph7 d4 db4 d3 db3 e3 eb3 up3 dn3 vdd vss tatrec_slice
xslice4 inp inn ph8 ph9 d0 db0 d4 db4 e4 eb4 up4 dn4 vdd vss tatrec_slice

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
