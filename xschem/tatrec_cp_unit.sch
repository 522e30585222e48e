v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CHARGE PUMP UNIT} -300 -1180 0 0 0.5 0.5 {}
T {UP HALF} -300 -1080 0 0 0.3 0.3 {}
T {DOWN HALF} -300 -330 0 0 0.3 0.3 {}
T {UP gated by cp_en} 40 -420 0 0 0.2 0.2 {}
T {steered as a DAC group, cross-coupled so that
a switch closes only once its partner is open} 820 -420 0 0 0.2 0.2 {}
T {MU 38 fingers of the pbias mirror, a little
above DN to match the charge per pulse} 2420 -920 0 0 0.2 0.2 {}
T {MKU cascode as in the DAC, 2 um per 16 units} 2420 -740 0 0 0.2 0.2 {}
T {MSUc to ctl, MSUd to the dump, same size.
DAC switch width, 1.5 um per 16 units} 2680 -580 0 0 0.2 0.2 {}
T {DN gated by cp_en} 40 370 0 0 0.2 0.2 {}
T {MJD puts the ctl side one gate behind
the dump side, as on the UP side} 520 370 0 0 0.2 0.2 {}
T {NMOS switches, so the pair is NOR} 1160 370 0 0 0.2 0.2 {}
T {MSDc to ctl, MSDd to the dump, same size.
0.75 um per 16 units} 2680 -220 0 0 0.2 0.2 {}
T {MKD cascode, 1 um per 16 units} 2420 0 0 0 0.2 0.2 {}
T {MD four fingers, a copy of the nbias diode} 2420 200 0 0 0.2 0.2 {}
N -60 -900 -60 -810 {lab=up}
N -60 -810 -60 -720 {lab=up}
N -60 -900 -20 -900 {lab=up}
N -60 -720 -20 -720 {lab=up}
N -300 -810 -60 -810 {lab=up}
N 20 -870 20 -810 {lab=upb}
N 20 -810 20 -750 {lab=upb}
N 300 -870 300 -810 {lab=upb}
N 20 -810 300 -810 {lab=upb}
N 20 -690 20 -590 {lab=gu_s0}
N 20 -930 20 -900 {lab=vdd}
N 20 -1000 20 -930 {lab=vdd}
N 300 -930 300 -900 {lab=vdd}
N 300 -1000 300 -930 {lab=vdd}
N 20 -560 20 -530 {lab=vss}
N 20 -530 20 -440 {lab=vss}
N 20 -720 110 -720 {lab=vss}
N 220 -900 260 -900 {lab=cp_en}
N -300 -560 -20 -560 {lab=cp_en}
N 300 -810 420 -810 {lab=upb}
N 420 -900 420 -810 {lab=upb}
N 420 -810 420 -560 {lab=upb}
N 420 -900 460 -900 {lab=upb}
N 420 -560 460 -560 {lab=upb}
N 500 -870 500 -810 {lab=upon}
N 500 -810 500 -590 {lab=upon}
N 500 -930 500 -900 {lab=vdd}
N 500 -1000 500 -930 {lab=vdd}
N 500 -560 500 -530 {lab=vss}
N 500 -530 500 -440 {lab=vss}
N 500 -810 740 -810 {lab=upon}
N 740 -900 740 -810 {lab=upon}
N 740 -810 740 -720 {lab=upon}
N 740 -900 780 -900 {lab=upon}
N 740 -720 780 -720 {lab=upon}
N 820 -870 820 -810 {lab=u_c}
N 820 -810 820 -750 {lab=u_c}
N 1100 -870 1100 -810 {lab=u_c}
N 820 -810 1100 -810 {lab=u_c}
N 820 -690 820 -590 {lab=guc_s0}
N 820 -930 820 -900 {lab=vdd}
N 820 -1000 820 -930 {lab=vdd}
N 1100 -930 1100 -900 {lab=vdd}
N 1100 -1000 1100 -930 {lab=vdd}
N 820 -560 820 -530 {lab=vss}
N 820 -530 820 -440 {lab=vss}
N 820 -720 910 -720 {lab=vss}
N 1020 -900 1060 -900 {lab=u_d}
N 740 -560 780 -560 {lab=u_d}
N 1100 -810 1100 -560 {lab=u_c}
N 1100 -560 1420 -560 {lab=u_c}
N 1300 -810 1380 -810 {lab=upb}
N 1380 -900 1380 -810 {lab=upb}
N 1380 -810 1380 -720 {lab=upb}
N 1380 -900 1420 -900 {lab=upb}
N 1380 -720 1420 -720 {lab=upb}
N 1460 -870 1460 -810 {lab=u_d}
N 1460 -810 1460 -750 {lab=u_d}
N 1740 -870 1740 -810 {lab=u_d}
N 1460 -810 1740 -810 {lab=u_d}
N 1460 -690 1460 -590 {lab=gud_s0}
N 1460 -930 1460 -900 {lab=vdd}
N 1460 -1000 1460 -930 {lab=vdd}
N 1740 -930 1740 -900 {lab=vdd}
N 1740 -1000 1740 -930 {lab=vdd}
N 1460 -560 1460 -530 {lab=vss}
N 1460 -530 1460 -440 {lab=vss}
N 1460 -720 1550 -720 {lab=vss}
N 1660 -900 1700 -900 {lab=u_c}
N 1740 -810 1980 -810 {lab=u_d}
N 1980 -810 1980 -560 {lab=u_d}
N 1980 -560 2220 -560 {lab=u_d}
N 2120 -900 2220 -900 {lab=pbias}
N 2120 -720 2220 -720 {lab=vcasp}
N 2260 -930 2260 -900 {lab=vdd}
N 2260 -1000 2260 -930 {lab=vdd}
N 2260 -870 2260 -750 {lab=nu}
N 2260 -720 2350 -720 {lab=vdd}
N 2260 -690 2260 -620 {lab=xu}
N 2260 -620 2260 -590 {lab=xu}
N 2260 -620 2540 -620 {lab=xu}
N 2540 -620 2540 -590 {lab=xu}
N 2260 -560 2350 -560 {lab=vdd}
N 2540 -560 2630 -560 {lab=vdd}
N 2460 -560 2500 -560 {lab=u_c}
N -60 -140 -60 -60 {lab=dn}
N -60 -60 -60 20 {lab=dn}
N -60 -140 -20 -140 {lab=dn}
N -60 20 -20 20 {lab=dn}
N -300 -60 -60 -60 {lab=dn}
N 20 -110 20 -60 {lab=dnb}
N 20 -60 20 -10 {lab=dnb}
N 300 -110 300 -60 {lab=dnb}
N 20 -60 300 -60 {lab=dnb}
N 20 50 20 190 {lab=gd_s0}
N 20 -170 20 -140 {lab=vdd}
N 20 -240 20 -170 {lab=vdd}
N 300 -170 300 -140 {lab=vdd}
N 300 -240 300 -170 {lab=vdd}
N 20 220 20 250 {lab=vss}
N 20 250 20 340 {lab=vss}
N 20 20 110 20 {lab=vss}
N 220 -140 260 -140 {lab=cp_en}
N -60 220 -20 220 {lab=cp_en}
N 300 -60 420 -60 {lab=dnb}
N 420 -140 420 -60 {lab=dnb}
N 420 -60 420 220 {lab=dnb}
N 420 -140 460 -140 {lab=dnb}
N 420 220 460 220 {lab=dnb}
N 500 -110 500 -60 {lab=dnon}
N 500 -60 500 190 {lab=dnon}
N 500 -170 500 -140 {lab=vdd}
N 500 -240 500 -170 {lab=vdd}
N 500 220 500 250 {lab=vss}
N 500 250 500 340 {lab=vss}
N 500 -60 740 -60 {lab=dnon}
N 740 -140 740 -60 {lab=dnon}
N 740 -60 740 220 {lab=dnon}
N 740 -140 780 -140 {lab=dnon}
N 740 220 780 220 {lab=dnon}
N 820 -110 820 -60 {lab=dnbl}
N 820 -60 820 190 {lab=dnbl}
N 820 -170 820 -140 {lab=vdd}
N 820 -240 820 -170 {lab=vdd}
N 820 220 820 250 {lab=vss}
N 820 250 820 340 {lab=vss}
N 820 -60 1000 -60 {lab=dnbl}
N 1000 -140 1000 -60 {lab=dnbl}
N 1000 -60 1000 220 {lab=dnbl}
N 1000 -140 1100 -140 {lab=dnbl}
N 1000 220 1100 220 {lab=dnbl}
N 1140 -110 1140 -10 {lab=gdc_s0}
N 1140 50 1140 100 {lab=d_c}
N 1140 100 1140 190 {lab=d_c}
N 1420 100 1420 190 {lab=d_c}
N 1140 100 1420 100 {lab=d_c}
N 1140 -170 1140 -140 {lab=vdd}
N 1140 -240 1140 -170 {lab=vdd}
N 1140 20 1230 20 {lab=vdd}
N 1140 220 1140 250 {lab=vss}
N 1140 250 1140 340 {lab=vss}
N 1420 220 1420 250 {lab=vss}
N 1420 250 1420 340 {lab=vss}
N 1060 20 1100 20 {lab=d_d}
N 1340 220 1380 220 {lab=d_d}
N 1420 100 1480 100 {lab=d_c}
N 1440 -60 1520 -60 {lab=dnon}
N 1520 -140 1520 -60 {lab=dnon}
N 1520 -60 1520 220 {lab=dnon}
N 1520 -140 1620 -140 {lab=dnon}
N 1520 220 1620 220 {lab=dnon}
N 1660 -110 1660 -10 {lab=gdd_s0}
N 1660 50 1660 100 {lab=d_d}
N 1660 100 1660 190 {lab=d_d}
N 1940 100 1940 190 {lab=d_d}
N 1660 100 1940 100 {lab=d_d}
N 1660 -170 1660 -140 {lab=vdd}
N 1660 -240 1660 -170 {lab=vdd}
N 1660 20 1750 20 {lab=vdd}
N 1660 220 1660 250 {lab=vss}
N 1660 250 1660 340 {lab=vss}
N 1940 220 1940 250 {lab=vss}
N 1940 250 1940 340 {lab=vss}
N 1580 20 1620 20 {lab=d_c}
N 1860 220 1900 220 {lab=d_c}
N 1940 100 2000 100 {lab=d_d}
N 2000 -200 2000 100 {lab=d_d}
N 2000 -200 2220 -200 {lab=d_d}
N 2120 220 2220 220 {lab=nbias}
N 2120 20 2220 20 {lab=vcasn}
N 2260 220 2260 250 {lab=vss}
N 2260 250 2260 340 {lab=vss}
N 2260 50 2260 190 {lab=nd}
N 2260 20 2350 20 {lab=vss}
N 2260 -60 2260 -10 {lab=yd}
N 2260 -170 2260 -60 {lab=yd}
N 2260 -60 2540 -60 {lab=yd}
N 2540 -170 2540 -60 {lab=yd}
N 2260 -200 2350 -200 {lab=vss}
N 2540 -200 2630 -200 {lab=vss}
N 2460 -200 2500 -200 {lab=d_c}
N 2540 -530 2540 -330 {lab=ctl}
N 2540 -330 2540 -230 {lab=ctl}
N 2540 -330 3120 -330 {lab=ctl}
N 2260 -530 2260 -330 {lab=pump_dump}
N 2260 -330 2260 -230 {lab=pump_dump}
N 2260 -330 2360 -330 {lab=pump_dump}
N -300 -1000 20 -1000 {lab=vdd}
N 20 -1000 300 -1000 {lab=vdd}
N 300 -1000 500 -1000 {lab=vdd}
N 500 -1000 820 -1000 {lab=vdd}
N 820 -1000 1100 -1000 {lab=vdd}
N 1100 -1000 1460 -1000 {lab=vdd}
N 1460 -1000 1740 -1000 {lab=vdd}
N 1740 -1000 2260 -1000 {lab=vdd}
N -100 -440 20 -440 {lab=vss}
N 20 -440 500 -440 {lab=vss}
N 500 -440 820 -440 {lab=vss}
N 820 -440 1460 -440 {lab=vss}
N -100 -240 20 -240 {lab=vdd}
N 20 -240 300 -240 {lab=vdd}
N 300 -240 500 -240 {lab=vdd}
N 500 -240 820 -240 {lab=vdd}
N 820 -240 1140 -240 {lab=vdd}
N 1140 -240 1660 -240 {lab=vdd}
N -300 340 20 340 {lab=vss}
N 20 340 500 340 {lab=vss}
N 500 340 820 340 {lab=vss}
N 820 340 1140 340 {lab=vss}
N 1140 340 1420 340 {lab=vss}
N 1420 340 1660 340 {lab=vss}
N 1660 340 1940 340 {lab=vss}
N 1940 340 2260 340 {lab=vss}
C {devices/ipin.sym} -300 -810 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -300 -60 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} -300 -560 0 0 {name=p3 lab=cp_en}
C {devices/ipin.sym} 2120 -900 0 0 {name=p4 lab=pbias}
C {devices/ipin.sym} 2120 -720 0 0 {name=p5 lab=vcasp}
C {devices/ipin.sym} 2120 220 0 0 {name=p6 lab=nbias}
C {devices/ipin.sym} 2120 20 0 0 {name=p7 lab=vcasn}
C {devices/opin.sym} 3120 -330 0 0 {name=p8 lab=ctl}
C {devices/opin.sym} 2360 -330 0 0 {name=p9 lab=pump_dump}
C {devices/iopin.sym} -300 -1000 0 1 {name=p10 lab=vdd}
C {devices/iopin.sym} -300 340 0 1 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -900 0 0 {name=MGUp0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -900 0 0 {name=MGUp1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -560 0 0 {name=MGUn0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -720 0 0 {name=MGUn1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -900 0 0 {name=MIUp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -560 0 0 {name=MIUn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -900 0 0 {name=MU l=2.0u w=0.5u ng=1 m=38 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -720 0 0 {name=MKU l=0.3u w=4.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -900 0 0 {name=MGUcp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -900 0 0 {name=MGUcp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -560 0 0 {name=MGUcn0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -720 0 0 {name=MGUcn1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -900 0 0 {name=MGUdp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -900 0 0 {name=MGUdp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -560 0 0 {name=MGUdn0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -720 0 0 {name=MGUdn1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -560 0 0 {name=MSUc l=0.13u w=3.56u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -560 0 0 {name=MSUd l=0.13u w=3.56u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MGDp0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -140 0 0 {name=MGDp1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MGDn0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MGDn1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -140 0 0 {name=MIDp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 220 0 0 {name=MIDn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -140 0 0 {name=MJDp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 220 0 0 {name=MJDn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 220 0 0 {name=MD l=2.0u w=1.0u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 20 0 0 {name=MKD l=0.3u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -140 0 0 {name=MGDcp0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 20 0 0 {name=MGDcp1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 220 0 0 {name=MGDcn0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 220 0 0 {name=MGDcn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -140 0 0 {name=MGDdp0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 20 0 0 {name=MGDdp1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 220 0 0 {name=MGDdn0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 220 0 0 {name=MGDdn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -200 0 0 {name=MSDc l=0.13u w=1.69u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -200 0 0 {name=MSDd l=0.13u w=1.69u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 20 -640 0 0 {name=l1 lab=gu_s0}
C {devices/lab_pin.sym} 110 -720 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 220 -900 0 0 {name=l3 lab=cp_en}
C {devices/lab_wire.sym} 360 -810 0 0 {name=l4 lab=upb}
C {devices/lab_wire.sym} 620 -810 0 0 {name=l5 lab=upon}
C {devices/lab_wire.sym} 820 -640 0 0 {name=l6 lab=guc_s0}
C {devices/lab_pin.sym} 910 -720 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 1020 -900 0 0 {name=l8 lab=u_d}
C {devices/lab_pin.sym} 740 -560 0 0 {name=l9 lab=u_d}
C {devices/lab_wire.sym} 1260 -560 0 0 {name=l10 lab=u_c}
C {devices/lab_pin.sym} 1300 -810 0 0 {name=l11 lab=upb}
C {devices/lab_wire.sym} 1460 -640 0 0 {name=l12 lab=gud_s0}
C {devices/lab_pin.sym} 1550 -720 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 1660 -900 0 0 {name=l14 lab=u_c}
C {devices/lab_wire.sym} 1860 -810 0 0 {name=l15 lab=u_d}
C {devices/lab_wire.sym} 2260 -810 0 0 {name=l16 lab=nu}
C {devices/lab_pin.sym} 2350 -720 0 1 {name=l17 lab=vdd}
C {devices/lab_wire.sym} 2400 -620 0 0 {name=l18 lab=xu}
C {devices/lab_pin.sym} 2350 -560 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 2630 -560 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 2460 -560 0 0 {name=l21 lab=u_c}
C {devices/lab_wire.sym} 20 120 0 0 {name=l22 lab=gd_s0}
C {devices/lab_pin.sym} 110 20 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 220 -140 0 0 {name=l24 lab=cp_en}
C {devices/lab_pin.sym} -60 220 0 0 {name=l25 lab=cp_en}
C {devices/lab_wire.sym} 360 -60 0 0 {name=l26 lab=dnb}
C {devices/lab_wire.sym} 620 -60 0 0 {name=l27 lab=dnon}
C {devices/lab_wire.sym} 910 -60 0 0 {name=l28 lab=dnbl}
C {devices/lab_wire.sym} 1140 -60 0 0 {name=l29 lab=gdc_s0}
C {devices/lab_pin.sym} 1230 20 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1060 20 0 0 {name=l31 lab=d_d}
C {devices/lab_pin.sym} 1340 220 0 0 {name=l32 lab=d_d}
C {devices/lab_pin.sym} 1480 100 0 1 {name=l33 lab=d_c}
C {devices/lab_pin.sym} 1440 -60 0 0 {name=l34 lab=dnon}
C {devices/lab_wire.sym} 1660 -60 0 0 {name=l35 lab=gdd_s0}
C {devices/lab_pin.sym} 1750 20 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1580 20 0 0 {name=l37 lab=d_c}
C {devices/lab_pin.sym} 1860 220 0 0 {name=l38 lab=d_c}
C {devices/lab_wire.sym} 2000 40 0 0 {name=l39 lab=d_d}
C {devices/lab_wire.sym} 2260 120 0 0 {name=l40 lab=nd}
C {devices/lab_pin.sym} 2350 20 0 1 {name=l41 lab=vss}
C {devices/lab_wire.sym} 2400 -60 0 0 {name=l42 lab=yd}
C {devices/lab_pin.sym} 2350 -200 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 2630 -200 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 2460 -200 0 0 {name=l45 lab=d_c}
C {devices/lab_pin.sym} -100 -440 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} -100 -240 0 0 {name=l47 lab=vdd}
