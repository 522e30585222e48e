v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RING OSCILLATOR} -1300 -860 0 0 0.5 0.5 {}
T {CONTROL} -1300 -780 0 0 0.3 0.3 {}
T {ENABLE} -1300 440 0 0 0.3 0.3 {}
T {RING} 200 -780 0 0 0.3 0.3 {}
T {RESET AND PHASE OUTPUTS} 180 380 0 0 0.3 0.3 {}
C {devices/iopin.sym} -1300 -540 0 1 {name=p1 lab=ctl}
C {devices/ipin.sym} -1300 680 0 0 {name=p2 lab=ring_en}
C {devices/opin.sym} 420 680 0 0 {name=p3 lab=r0}
C {devices/opin.sym} 720 680 0 0 {name=p4 lab=r1}
C {devices/opin.sym} 1020 680 0 0 {name=p5 lab=r2}
C {devices/opin.sym} 1320 680 0 0 {name=p6 lab=r3}
C {devices/opin.sym} 1620 680 0 0 {name=p7 lab=r4}
C {devices/opin.sym} 420 1180 0 0 {name=p8 lab=r5}
C {devices/opin.sym} 720 1180 0 0 {name=p9 lab=r6}
C {devices/opin.sym} 1020 1180 0 0 {name=p10 lab=r7}
C {devices/opin.sym} 1320 1180 0 0 {name=p11 lab=r8}
C {devices/opin.sym} 1620 1180 0 0 {name=p12 lab=r9}
C {devices/iopin.sym} -1300 -720 0 1 {name=p13 lab=vdd}
C {devices/iopin.sym} -1300 -320 0 1 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -440 0 1 {name=MD l=0.3u w=1u ng=1 m=25 model=sg13_lv_nmos spiceprefix=X}
T {25 units take the whole
DAC and pump current} -1180 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 -440 0 0 {name=MM l=0.3u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {4 units copy one inverter's current into MPD,
so the PMOS and NMOS starve currents match} -420 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -600 0 0 {name=MPD l=0.3u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {rbp diode, the PMOS starve reference} -420 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 600 0 0 {name=MEI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small, enb only drives
five reset gates} -420 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 760 0 0 {name=MEN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {tatrec_ring_stage.sym} 400 -400 0 0 {name=xstage0}
C {tatrec_ring_stage.sym} 1000 -400 0 0 {name=xstage1}
C {tatrec_ring_stage.sym} 1600 -400 0 0 {name=xstage2}
C {tatrec_ring_stage.sym} 1300 80 2 0 {name=xstage3}
C {tatrec_ring_stage.sym} 700 80 2 0 {name=xstage4}
T {Taps are numbered by phase: r3 rises three tenths
of a period after r0. The loop closes without swapping
p and n, because a sixth inversion would make a latch.} 200 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 760 0 0 {name=MR0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 600 0 0 {name=MRD0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 760 0 0 {name=MR1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 600 0 0 {name=MRD1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 760 0 0 {name=MR2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 600 0 0 {name=MRD2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 760 0 0 {name=MR3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 600 0 0 {name=MRD3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 760 0 0 {name=MR4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 600 0 0 {name=MRD4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1100 0 0 {name=MR5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1260 0 0 {name=MRD5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1100 0 0 {name=MR6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1260 0 0 {name=MRD6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1100 0 0 {name=MR7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1260 0 0 {name=MRD7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1100 0 0 {name=MR8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1260 0 0 {name=MRD8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1100 0 0 {name=MR9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1260 0 0 {name=MRD9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MRD0 to MRD4 are dummies, so every
tap carries the same load} 1720 570 0 0 0.2 0.2 {}
T {MR0 to MR4 hold r0 to r4 low
against one starved stage} 1720 730 0 0 0.2 0.2 {}
T {MR5 to MR9 hold r5 to r9 high
against one starved stage} 1720 1070 0 0 0.2 0.2 {}
T {MRD5 to MRD9 are dummies as well} 1720 1250 0 0 0.2 0.2 {}
T {While ring_en is low only stage 0 disagrees with its input,
so the ring starts from the same edge every time.} 180 1440 0 0 0.2 0.2 {}
N -1300 -720 -500 -720 {lab=vdd}
N -500 -720 -500 -630 {lab=vdd}
N -500 -630 -500 -600 {lab=vdd}
N -500 -570 -500 -540 {lab=rbp}
N -500 -540 -500 -500 {lab=rbp}
N -500 -500 -500 -470 {lab=rbp}
N -540 -600 -540 -540 {lab=rbp}
N -540 -540 -500 -540 {lab=rbp}
N -500 -500 -340 -500 {lab=rbp}
N -1300 -540 -820 -540 {lab=ctl}
N -820 -540 -660 -540 {lab=ctl}
N -820 -540 -820 -470 {lab=ctl}
N -660 -540 -660 -440 {lab=ctl}
N -780 -440 -540 -440 {lab=ctl}
N -820 -440 -820 -410 {lab=vss}
N -500 -440 -500 -410 {lab=vss}
N -820 -410 -820 -320 {lab=vss}
N -500 -410 -500 -320 {lab=vss}
N -1300 -320 -820 -320 {lab=vss}
N -820 -320 -500 -320 {lab=vss}
N -660 500 -500 500 {lab=vdd}
N -500 500 -500 570 {lab=vdd}
N -500 570 -500 600 {lab=vdd}
N -1300 680 -540 680 {lab=ring_en}
N -540 600 -540 680 {lab=ring_en}
N -540 680 -540 760 {lab=ring_en}
N -500 630 -500 680 {lab=enb}
N -500 680 -500 730 {lab=enb}
N -500 680 -300 680 {lab=enb}
N -500 760 -500 790 {lab=vss}
N -500 790 -500 860 {lab=vss}
N -660 860 -500 860 {lab=vss}
N 520 -420 880 -420 {lab=r0}
N 520 -380 880 -380 {lab=r5}
N 1120 -420 1480 -420 {lab=r6}
N 1120 -380 1480 -380 {lab=r1}
N 1720 -420 1900 -420 {lab=r2}
N 1900 -420 1900 100 {lab=r2}
N 1900 100 1420 100 {lab=r2}
N 1720 -380 1840 -380 {lab=r7}
N 1840 -380 1840 60 {lab=r7}
N 1840 60 1420 60 {lab=r7}
N 1180 100 820 100 {lab=r8}
N 1180 60 820 60 {lab=r3}
N 580 100 200 100 {lab=r4}
N 200 100 200 -420 {lab=r4}
N 200 -420 280 -420 {lab=r4}
N 580 60 260 60 {lab=r9}
N 260 60 260 -380 {lab=r9}
N 260 -380 280 -380 {lab=r9}
N 360 -480 360 -520 {lab=rbp}
N 440 -480 440 -520 {lab=vdd}
N 360 -320 360 -280 {lab=ctl}
N 440 -320 440 -280 {lab=vss}
N 960 -480 960 -520 {lab=rbp}
N 1040 -480 1040 -520 {lab=vdd}
N 960 -320 960 -280 {lab=ctl}
N 1040 -320 1040 -280 {lab=vss}
N 1560 -480 1560 -520 {lab=rbp}
N 1640 -480 1640 -520 {lab=vdd}
N 1560 -320 1560 -280 {lab=ctl}
N 1640 -320 1640 -280 {lab=vss}
N 1340 0 1340 -40 {lab=ctl}
N 1260 0 1260 -40 {lab=vss}
N 1340 160 1340 200 {lab=rbp}
N 1260 160 1260 200 {lab=vdd}
N 740 0 740 -40 {lab=ctl}
N 660 0 660 -40 {lab=vss}
N 740 160 740 200 {lab=rbp}
N 660 160 660 200 {lab=vdd}
N 300 480 300 570 {lab=vdd}
N 300 570 300 600 {lab=vdd}
N 260 600 220 600 {lab=vdd}
N 220 600 220 480 {lab=vdd}
N 300 630 300 680 {lab=r0}
N 300 680 300 730 {lab=r0}
N 300 680 420 680 {lab=r0}
N 300 760 300 790 {lab=vss}
N 300 790 300 860 {lab=vss}
N 600 480 600 570 {lab=vdd}
N 600 570 600 600 {lab=vdd}
N 560 600 520 600 {lab=vdd}
N 520 600 520 480 {lab=vdd}
N 600 630 600 680 {lab=r1}
N 600 680 600 730 {lab=r1}
N 600 680 720 680 {lab=r1}
N 600 760 600 790 {lab=vss}
N 600 790 600 860 {lab=vss}
N 900 480 900 570 {lab=vdd}
N 900 570 900 600 {lab=vdd}
N 860 600 820 600 {lab=vdd}
N 820 600 820 480 {lab=vdd}
N 900 630 900 680 {lab=r2}
N 900 680 900 730 {lab=r2}
N 900 680 1020 680 {lab=r2}
N 900 760 900 790 {lab=vss}
N 900 790 900 860 {lab=vss}
N 1200 480 1200 570 {lab=vdd}
N 1200 570 1200 600 {lab=vdd}
N 1160 600 1120 600 {lab=vdd}
N 1120 600 1120 480 {lab=vdd}
N 1200 630 1200 680 {lab=r3}
N 1200 680 1200 730 {lab=r3}
N 1200 680 1320 680 {lab=r3}
N 1200 760 1200 790 {lab=vss}
N 1200 790 1200 860 {lab=vss}
N 1500 480 1500 570 {lab=vdd}
N 1500 570 1500 600 {lab=vdd}
N 1460 600 1420 600 {lab=vdd}
N 1420 600 1420 480 {lab=vdd}
N 1500 630 1500 680 {lab=r4}
N 1500 680 1500 730 {lab=r4}
N 1500 680 1620 680 {lab=r4}
N 1500 760 1500 790 {lab=vss}
N 1500 790 1500 860 {lab=vss}
N 300 980 300 1070 {lab=vdd}
N 300 1070 300 1100 {lab=vdd}
N 300 1130 300 1180 {lab=r5}
N 300 1180 300 1230 {lab=r5}
N 300 1180 420 1180 {lab=r5}
N 300 1260 300 1290 {lab=vss}
N 300 1290 300 1360 {lab=vss}
N 260 1260 220 1260 {lab=vss}
N 220 1260 220 1360 {lab=vss}
N 600 980 600 1070 {lab=vdd}
N 600 1070 600 1100 {lab=vdd}
N 600 1130 600 1180 {lab=r6}
N 600 1180 600 1230 {lab=r6}
N 600 1180 720 1180 {lab=r6}
N 600 1260 600 1290 {lab=vss}
N 600 1290 600 1360 {lab=vss}
N 560 1260 520 1260 {lab=vss}
N 520 1260 520 1360 {lab=vss}
N 900 980 900 1070 {lab=vdd}
N 900 1070 900 1100 {lab=vdd}
N 900 1130 900 1180 {lab=r7}
N 900 1180 900 1230 {lab=r7}
N 900 1180 1020 1180 {lab=r7}
N 900 1260 900 1290 {lab=vss}
N 900 1290 900 1360 {lab=vss}
N 860 1260 820 1260 {lab=vss}
N 820 1260 820 1360 {lab=vss}
N 1200 980 1200 1070 {lab=vdd}
N 1200 1070 1200 1100 {lab=vdd}
N 1200 1130 1200 1180 {lab=r8}
N 1200 1180 1200 1230 {lab=r8}
N 1200 1180 1320 1180 {lab=r8}
N 1200 1260 1200 1290 {lab=vss}
N 1200 1290 1200 1360 {lab=vss}
N 1160 1260 1120 1260 {lab=vss}
N 1120 1260 1120 1360 {lab=vss}
N 1500 980 1500 1070 {lab=vdd}
N 1500 1070 1500 1100 {lab=vdd}
N 1500 1130 1500 1180 {lab=r9}
N 1500 1180 1500 1230 {lab=r9}
N 1500 1180 1620 1180 {lab=r9}
N 1500 1260 1500 1290 {lab=vss}
N 1500 1290 1500 1360 {lab=vss}
N 1460 1260 1420 1260 {lab=vss}
N 1420 1260 1420 1360 {lab=vss}
N 180 480 220 480 {lab=vdd}
N 220 480 300 480 {lab=vdd}
N 300 480 520 480 {lab=vdd}
N 520 480 600 480 {lab=vdd}
N 600 480 820 480 {lab=vdd}
N 820 480 900 480 {lab=vdd}
N 900 480 1120 480 {lab=vdd}
N 1120 480 1200 480 {lab=vdd}
N 1200 480 1420 480 {lab=vdd}
N 1420 480 1500 480 {lab=vdd}
N 180 860 300 860 {lab=vss}
N 300 860 600 860 {lab=vss}
N 600 860 900 860 {lab=vss}
N 900 860 1200 860 {lab=vss}
N 1200 860 1500 860 {lab=vss}
N 180 980 300 980 {lab=vdd}
N 300 980 600 980 {lab=vdd}
N 600 980 900 980 {lab=vdd}
N 900 980 1200 980 {lab=vdd}
N 1200 980 1500 980 {lab=vdd}
N 180 1360 220 1360 {lab=vss}
N 220 1360 300 1360 {lab=vss}
N 300 1360 520 1360 {lab=vss}
N 520 1360 600 1360 {lab=vss}
N 600 1360 820 1360 {lab=vss}
N 820 1360 900 1360 {lab=vss}
N 900 1360 1120 1360 {lab=vss}
N 1120 1360 1200 1360 {lab=vss}
N 1200 1360 1420 1360 {lab=vss}
N 1420 1360 1500 1360 {lab=vss}
C {devices/lab_pin.sym} -340 -500 0 1 {name=l1 lab=rbp}
C {devices/lab_pin.sym} -300 680 0 1 {name=l2 lab=enb}
C {devices/lab_pin.sym} -660 500 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -660 860 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 360 -520 0 0 {name=l5 lab=rbp}
C {devices/lab_pin.sym} 440 -520 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 360 -280 0 0 {name=l7 lab=ctl}
C {devices/lab_pin.sym} 440 -280 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 960 -520 0 0 {name=l9 lab=rbp}
C {devices/lab_pin.sym} 1040 -520 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 960 -280 0 0 {name=l11 lab=ctl}
C {devices/lab_pin.sym} 1040 -280 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 1560 -520 0 0 {name=l13 lab=rbp}
C {devices/lab_pin.sym} 1640 -520 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 1560 -280 0 0 {name=l15 lab=ctl}
C {devices/lab_pin.sym} 1640 -280 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 1340 -40 0 1 {name=l17 lab=ctl}
C {devices/lab_pin.sym} 1260 -40 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1340 200 0 1 {name=l19 lab=rbp}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 740 -40 0 1 {name=l21 lab=ctl}
C {devices/lab_pin.sym} 660 -40 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 740 200 0 1 {name=l23 lab=rbp}
C {devices/lab_pin.sym} 660 200 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 180 480 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 180 860 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 180 980 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 180 1360 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 260 760 0 0 {name=l29 lab=enb}
C {devices/lab_pin.sym} 560 760 0 0 {name=l30 lab=enb}
C {devices/lab_pin.sym} 860 760 0 0 {name=l31 lab=enb}
C {devices/lab_pin.sym} 1160 760 0 0 {name=l32 lab=enb}
C {devices/lab_pin.sym} 1460 760 0 0 {name=l33 lab=enb}
C {devices/lab_pin.sym} 260 1100 0 0 {name=l34 lab=ring_en}
C {devices/lab_pin.sym} 560 1100 0 0 {name=l35 lab=ring_en}
C {devices/lab_pin.sym} 860 1100 0 0 {name=l36 lab=ring_en}
C {devices/lab_pin.sym} 1160 1100 0 0 {name=l37 lab=ring_en}
C {devices/lab_pin.sym} 1460 1100 0 0 {name=l38 lab=ring_en}
C {devices/lab_wire.sym} 700 -420 0 0 {name=l39 lab=r0}
C {devices/lab_wire.sym} 700 -380 0 0 {name=l40 lab=r5}
C {devices/lab_wire.sym} 1300 -420 0 0 {name=l41 lab=r6}
C {devices/lab_wire.sym} 1300 -380 0 0 {name=l42 lab=r1}
C {devices/lab_wire.sym} 1660 100 0 0 {name=l43 lab=r2}
C {devices/lab_wire.sym} 1660 60 0 0 {name=l44 lab=r7}
C {devices/lab_wire.sym} 1000 100 0 0 {name=l45 lab=r8}
C {devices/lab_wire.sym} 1000 60 0 0 {name=l46 lab=r3}
C {devices/lab_wire.sym} 400 100 0 0 {name=l47 lab=r4}
C {devices/lab_wire.sym} 400 60 0 0 {name=l48 lab=r9}
