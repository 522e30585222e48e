v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT TERMINATION} -700 -740 0 0 0.5 0.5 {}
T {TERMINATION} -480 -640 0 0 0.3 0.3 {}
T {SERIES GATES} 240 -640 0 0 0.3 0.3 {}
T {SHUNT GATES TO THE CENTRE TAP} 1000 -640 0 0 0.3 0.3 {}
T {GATE DRIVE} -700 430 0 0 0.3 0.3 {}
C {devices/ipin.sym} -700 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -700 400 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 1750 -560 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 1750 560 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -700 660 0 0 {name=p5 lab=cal_zero}
C {devices/iopin.sym} -700 500 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -700 820 0 1 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} -400 -200 0 0 {name=R1 w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {R1 50 ohm (4 x 0.5 um). The minimum length
keeps the contact share high, which halves
the corner spread} -370 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 200 0 0 {name=R2 w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {R2 as R1} -370 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 90 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=4 spiceprefix=X}
T {C1 5.4 pF common-mode decoupling,
also the quiet reference of the zero} -90 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -320 0 0 {name=M1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1, M3 barely on with the line at 0.7 V
at ss_cold, where more width adds more
load than it conducts} 500 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -480 0 0 {name=M2 l=0.13u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M2, M4 carry the signal at ss_cold. 100 um
lost 0.57 dB from the line at 0.7 V, 160 um
loses 0.36 dB} 500 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 480 0 0 {name=M3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M3 as M1} 500 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 320 0 0 {name=M4 l=0.13u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M4 as M2} 500 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -160 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M5, M7 tie the outputs to the
centre tap while cal_zero is high} 1140 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -320 0 0 {name=M6 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M6, M8 settle the zero in 2.8 ns at
ss_cold, against 4.0 ns for 4 um and
7.7 ns for 2 um, at 0.01 dB more loss} 1100 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 320 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M7 as M5} 1140 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 160 0 0 {name=M8 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M8 as M6} 1140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 580 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 740 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M9, M10 drive one zero_b line for both
sides, so the differential signal
coupled into it cancels} -520 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 580 0 0 {name=M11 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 740 0 0 {name=M12 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M11, M12 drive the 320 um of
series PMOS gate} -170 850 0 0 0.2 0.2 {}
N -700 -400 -400 -400 {lab=inp}
N -400 -400 320 -400 {lab=inp}
N -400 -400 -400 -230 {lab=inp}
N 320 -450 320 -400 {lab=inp}
N 320 -400 320 -350 {lab=inp}
N -700 400 -400 400 {lab=inn}
N -400 400 320 400 {lab=inn}
N -400 230 -400 400 {lab=inn}
N 320 350 320 400 {lab=inn}
N 320 400 320 450 {lab=inn}
N -400 -170 -400 0 {lab=centre}
N -400 0 -400 170 {lab=centre}
N -400 0 -200 0 {lab=centre}
N -200 0 1120 0 {lab=centre}
N 1120 0 1400 0 {lab=centre}
N -200 0 -200 60 {lab=centre}
N 1120 -130 1120 0 {lab=centre}
N 1120 0 1120 130 {lab=centre}
N 1120 -400 1120 -350 {lab=centre}
N 1120 -400 1400 -400 {lab=centre}
N 1400 -400 1400 0 {lab=centre}
N 1120 350 1120 400 {lab=centre}
N 1120 400 1400 400 {lab=centre}
N 1400 0 1400 400 {lab=centre}
N 320 -560 320 -510 {lab=outp}
N 320 -560 850 -560 {lab=outp}
N 850 -560 1750 -560 {lab=outp}
N 850 -560 850 -240 {lab=outp}
N 320 -290 320 -240 {lab=outp}
N 320 -240 850 -240 {lab=outp}
N 850 -240 1120 -240 {lab=outp}
N 1120 -290 1120 -240 {lab=outp}
N 1120 -240 1120 -190 {lab=outp}
N 320 240 320 290 {lab=outn}
N 320 240 850 240 {lab=outn}
N 850 240 1120 240 {lab=outn}
N 850 240 850 560 {lab=outn}
N 320 510 320 560 {lab=outn}
N 320 560 850 560 {lab=outn}
N 850 560 1750 560 {lab=outn}
N 1120 190 1120 240 {lab=outn}
N 1120 240 1120 290 {lab=outn}
N -200 120 -200 160 {lab=vss}
N 320 -480 420 -480 {lab=vdd}
N 320 -320 420 -320 {lab=vss}
N 320 320 420 320 {lab=vdd}
N 320 480 420 480 {lab=vss}
N 1120 -320 1220 -320 {lab=vdd}
N 1120 -160 1220 -160 {lab=vss}
N 1120 160 1220 160 {lab=vdd}
N 1120 320 1220 320 {lab=vss}
N -700 500 -430 500 {lab=vdd}
N -430 500 -80 500 {lab=vdd}
N -430 500 -430 550 {lab=vdd}
N -430 550 -430 580 {lab=vdd}
N -80 500 -80 550 {lab=vdd}
N -80 550 -80 580 {lab=vdd}
N -700 820 -430 820 {lab=vss}
N -430 820 -80 820 {lab=vss}
N -430 770 -430 820 {lab=vss}
N -430 740 -430 770 {lab=vss}
N -80 770 -80 820 {lab=vss}
N -80 740 -80 770 {lab=vss}
N -700 660 -510 660 {lab=cal_zero}
N -510 580 -510 660 {lab=cal_zero}
N -510 660 -510 740 {lab=cal_zero}
N -510 580 -470 580 {lab=cal_zero}
N -510 740 -470 740 {lab=cal_zero}
N -430 610 -430 660 {lab=zero_b}
N -430 660 -430 710 {lab=zero_b}
N -430 660 -160 660 {lab=zero_b}
N -160 580 -160 660 {lab=zero_b}
N -160 660 -160 740 {lab=zero_b}
N -160 580 -120 580 {lab=zero_b}
N -160 740 -120 740 {lab=zero_b}
N -80 610 -80 660 {lab=zero}
N -80 660 -80 710 {lab=zero}
N -80 660 60 660 {lab=zero}
C {devices/lab_pin.sym} -200 160 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 280 -480 0 0 {name=l2 lab=zero}
C {devices/lab_pin.sym} 280 -320 0 0 {name=l3 lab=zero_b}
C {devices/lab_pin.sym} 280 320 0 0 {name=l4 lab=zero}
C {devices/lab_pin.sym} 280 480 0 0 {name=l5 lab=zero_b}
C {devices/lab_pin.sym} 1080 -320 0 0 {name=l6 lab=zero_b}
C {devices/lab_pin.sym} 1080 -160 0 0 {name=l7 lab=zero}
C {devices/lab_pin.sym} 1080 160 0 0 {name=l8 lab=zero_b}
C {devices/lab_pin.sym} 1080 320 0 0 {name=l9 lab=zero}
C {devices/lab_pin.sym} 420 -480 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 420 -320 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 320 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 420 480 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 1220 -320 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 1220 -160 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 60 660 0 1 {name=l18 lab=zero}
C {devices/lab_wire.sym} 100 0 0 0 {name=l19 lab=centre}
C {devices/lab_wire.sym} -260 660 0 0 {name=l20 lab=zero_b}
