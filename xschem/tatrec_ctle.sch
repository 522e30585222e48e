v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CTLE STAGE} -300 -740 0 0 0.5 0.5 {}
T {LOADS} 300 -600 0 0 0.3 0.3 {}
T {INPUT PAIR} 300 -480 0 0 0.3 0.3 {}
T {DEGENERATION} 300 -400 0 0 0.3 0.3 {}
T {SPLIT TAILS} 300 320 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -440 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -200 -390 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 1160 -500 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 1160 -540 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -200 -100 0 0 {name=p5 lab=boost0}
C {devices/ipin.sym} -200 140 0 0 {name=p6 lab=boost1}
C {devices/ipin.sym} -200 340 0 0 {name=p7 lab=vbn}
C {devices/iopin.sym} -260 -620 0 1 {name=p8 lab=vdd}
C {devices/iopin.sym} -260 420 0 1 {name=p9 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -560 0 0 {name=R1 w=8e-6 l=11.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {R1 400 ohm (8 x 11.8 um) sets the output
near 0.8 V, large for matching} -300 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -560 0 0 {name=R2 w=8e-6 l=11.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {R2 as R1} 1030 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -440 0 0 {name=M1 l=0.2u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.2 um, as the kit's length mismatch
does not shrink with width} -300 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -440 0 1 {name=M2 l=0.2u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M1} 1100 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 340 0 0 {name=M3 l=1u w=20u ng=1 m=19 model=sg13_lv_nmos spiceprefix=X}
T {19 bias units, about 0.9 mA} -300 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 340 0 1 {name=M4 l=1u w=20u ng=1 m=19 model=sg13_lv_nmos spiceprefix=X}
T {as M3} 1100 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -320 3 0 {name=R3 w=1e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {R3 750 ohm (1 x 2.6 um) sets the DC gain} 1100 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -180 3 0 {name=C1 model=cap_cmim w=16.5e-6 l=16.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -160 3 0 {name=M5 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 -180 1 0 {name=C2 model=cap_cmim w=16.5e-6 l=16.5e-6 m=1 spiceprefix=X}
T {C1, C2 two in series, 0.2 pF} 1100 -210 0 0 0.2 0.2 {}
T {M5 series switch, about 50 ohm on} 1100 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 350 -110 0 0 {name=R4 w=0.5e-6 l=5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rhigh.sym} 650 -110 0 0 {name=R5 w=0.5e-6 l=5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {R4, R5 rhigh (0.5 x 5 um) bleed the switch
nodes to vss, so the switch sees full gate drive} 1100 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 60 3 0 {name=C3 model=cap_cmim w=16.5e-6 l=16.5e-6 m=2 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 80 3 0 {name=M6 l=0.13u w=12u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 60 1 0 {name=C4 model=cap_cmim w=16.5e-6 l=16.5e-6 m=2 spiceprefix=X}
T {C3, M6, C4 twice the boost0 segment} 1100 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 350 130 0 0 {name=R6 w=0.5e-6 l=5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rhigh.sym} 650 130 0 0 {name=R7 w=0.5e-6 l=5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {R6, R7 as R4} 1100 60 0 0 0.2 0.2 {}
N -260 -620 0 -620 {lab=vdd}
N 0 -620 1000 -620 {lab=vdd}
N 0 -620 0 -590 {lab=vdd}
N 1000 -620 1000 -590 {lab=vdd}
N 0 -530 0 -500 {lab=outn}
N 0 -500 0 -470 {lab=outn}
N 1000 -530 1000 -500 {lab=outp}
N 1000 -500 1000 -470 {lab=outp}
N 1000 -500 1160 -500 {lab=outp}
N -200 -440 -40 -440 {lab=inp}
N 1040 -440 1080 -440 {lab=inn}
N 0 -410 0 -320 {lab=source_p}
N 0 -320 0 -180 {lab=source_p}
N 0 -180 0 60 {lab=source_p}
N 0 60 0 310 {lab=source_p}
N 1000 -410 1000 -320 {lab=source_n}
N 1000 -320 1000 -180 {lab=source_n}
N 1000 -180 1000 60 {lab=source_n}
N 1000 60 1000 310 {lab=source_n}
N 0 -320 470 -320 {lab=source_p}
N 530 -320 1000 -320 {lab=source_n}
N 0 -180 170 -180 {lab=source_p}
N 230 -180 350 -180 {lab=switch0_p}
N 350 -180 470 -180 {lab=switch0_p}
N 350 -180 350 -140 {lab=switch0_p}
N 530 -180 650 -180 {lab=switch0_n}
N 650 -180 770 -180 {lab=switch0_n}
N 650 -180 650 -140 {lab=switch0_n}
N 830 -180 1000 -180 {lab=source_n}
N 500 -140 500 -100 {lab=boost0}
N 0 60 170 60 {lab=source_p}
N 230 60 350 60 {lab=switch1_p}
N 350 60 470 60 {lab=switch1_p}
N 350 60 350 100 {lab=switch1_p}
N 530 60 650 60 {lab=switch1_n}
N 650 60 770 60 {lab=switch1_n}
N 650 60 650 100 {lab=switch1_n}
N 830 60 1000 60 {lab=source_n}
N 500 100 500 140 {lab=boost1}
N -200 340 -40 340 {lab=vbn}
N 1040 340 1080 340 {lab=vbn}
N -260 420 0 420 {lab=vss}
N 0 420 1000 420 {lab=vss}
N 0 370 0 420 {lab=vss}
N 1000 370 1000 420 {lab=vss}
C {devices/lab_pin.sym} 0 -500 0 0 {name=l1 lab=outn}
C {devices/lab_pin.sym} 1080 -440 0 1 {name=l2 lab=inn}
C {devices/lab_pin.sym} 1080 340 0 1 {name=l3 lab=vbn}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l4 lab=boost0}
C {devices/lab_pin.sym} 500 140 0 0 {name=l5 lab=boost1}
C {devices/lab_pin.sym} 0 -440 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 1000 -440 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 0 340 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 1000 340 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 500 -180 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 500 60 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 350 -80 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 650 -80 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 350 160 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 650 160 0 1 {name=l15 lab=vss}
C {devices/lab_wire.sym} 0 -250 0 0 {name=l16 lab=source_p}
C {devices/lab_wire.sym} 1000 -250 0 0 {name=l17 lab=source_n}
C {devices/lab_wire.sym} 290 -180 0 0 {name=l18 lab=switch0_p}
C {devices/lab_wire.sym} 710 -180 0 0 {name=l19 lab=switch0_n}
C {devices/lab_wire.sym} 290 60 0 0 {name=l20 lab=switch1_p}
C {devices/lab_wire.sym} 710 60 0 0 {name=l21 lab=switch1_n}
