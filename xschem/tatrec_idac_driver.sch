v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STEERING DRIVER} 460 -700 0 0 0.5 0.5 {}
T {INVERTER} -640 -690 0 0 0.3 0.3 {}
T {C NAND} 60 -690 0 0 0.3 0.3 {}
T {D NAND} 60 70 0 0 0.3 0.3 {}
C {devices/ipin.sym} -700 300 0 0 {name=p1 lab=off}
C {devices/opin.sym} 700 -480 0 0 {name=p2 lab=c}
C {devices/opin.sym} 700 280 0 0 {name=p3 lab=d}
C {devices/iopin.sym} -700 -720 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -700 700 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -560 0 0 {name=MJp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -360 0 0 {name=MJn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -560 0 0 {name=MGcp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -560 0 1 {name=MGcp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -220 0 1 {name=MGcn0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -380 0 0 {name=MGcn1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MGdp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 200 0 1 {name=MGdp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 540 0 1 {name=MGdn0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 380 0 0 {name=MGdn1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Cross-coupled NAND pair. A switch closes
only once its partner is open. c drives the
ctl switch and d the dump switch, both
active low, as the switches are PMOS.} 460 -620 0 0 0.2 0.2 {}
N -700 -720 -380 -720 {}
N -380 -720 20 -720 {}
N 20 -720 220 -720 {}
N -380 -590 -380 -720 {}
N 20 -590 20 -720 {}
N 220 -590 220 -720 {}
N -380 -330 -380 -120 {}
N -500 -120 -380 -120 {}
N -380 -120 220 -120 {}
N 220 -190 220 -120 {}
N -40 40 20 40 {}
N 20 40 220 40 {}
N 20 170 20 40 {}
N 220 170 220 40 {}
N -700 700 220 700 {}
N 220 570 220 700 {}
N -380 -530 -380 -460 {}
N -380 -460 -380 -390 {}
N -420 -560 -460 -560 {}
N -460 -560 -460 -460 {}
N -460 -460 -460 -360 {}
N -460 -360 -420 -360 {}
N -700 300 -560 300 {}
N -560 300 -560 -460 {}
N -560 -460 -460 -460 {}
N -380 -460 -200 -460 {}
N -200 -460 -100 -460 {}
N -100 -560 -100 -460 {}
N -100 -460 -100 -380 {}
N -100 -560 -20 -560 {}
N -100 -380 180 -380 {}
N 20 -530 20 -480 {}
N 20 -480 220 -480 {}
N 220 -530 220 -480 {}
N 220 -480 220 -410 {}
N 220 -350 220 -300 {}
N 220 -300 220 -250 {}
N 220 -480 420 -480 {}
N 420 -480 700 -480 {}
N -560 300 -100 300 {}
N -100 200 -100 300 {}
N -100 300 -100 380 {}
N -100 200 -20 200 {}
N -100 380 180 380 {}
N 20 230 20 280 {}
N 20 280 220 280 {}
N 220 230 220 280 {}
N 220 280 220 350 {}
N 220 410 220 460 {}
N 220 460 220 510 {}
N 220 280 320 280 {}
N 320 280 700 280 {}
N 320 -560 320 -220 {}
N 320 -220 320 280 {}
N 320 -560 260 -560 {}
N 320 -220 260 -220 {}
N 420 -480 420 200 {}
N 420 200 420 540 {}
N 420 200 260 200 {}
N 420 540 260 540 {}
C {devices/lab_pin.sym} -500 -120 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} -40 40 0 0 {name=l2 lab=vdd}
C {devices/lab_wire.sym} -200 -460 0 0 {name=l3 lab=on}
C {devices/lab_wire.sym} 220 -300 0 0 {name=l4 lab=c_stack}
C {devices/lab_wire.sym} 220 460 0 0 {name=l5 lab=d_stack}
C {devices/lab_pin.sym} -380 -560 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -380 -360 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -560 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 220 -560 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 220 -380 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 220 200 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 220 540 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 220 380 0 0 {name=l15 lab=vss}
