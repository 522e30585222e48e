v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC FLOP} -300 -540 0 0 0.5 0.5 {}
T {INPUT STAGE} -40 -420 0 0 0.3 0.3 {}
T {PRECHARGE STAGE} 460 -420 0 0 0.3 0.3 {}
T {OUTPUT STAGE} 960 -420 0 0 0.3 0.3 {}
T {STATIC OUTPUT} 1460 -420 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=clk}
C {devices/opin.sym} 2000 -80 0 0 {name=p3 lab=q}
C {devices/iopin.sym} -300 -320 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 160 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M1, M2 twice the NMOS width because
they are in series} 180 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M3 half the PMOS width to keep the
input load small} 180 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -240 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M4 small, as the precharge may take
half a clock} 680 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -80 0 0 {name=M5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M5 wide to pull the precharged node
down before the output stage dips} 680 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 80 0 0 {name=M6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M6 as M5} 680 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -240 0 0 {name=M7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M7 single PMOS against the M8, M9
stack} 1180 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -80 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 80 0 0 {name=M9 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M9 narrow to limit the dip on held
while the precharged node falls} 1180 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -240 0 0 {name=M10 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M10, M11 buffer held, which floats
while clk is low} 1680 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 80 0 0 {name=M11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M11 drives the next flop or one
controller input} 1680 60 0 0 0.2 0.2 {}
N -300 -320 20 -320 {lab=vdd}
N 20 -320 140 -320 {lab=vdd}
N 140 -320 520 -320 {lab=vdd}
N 520 -320 1020 -320 {lab=vdd}
N 1020 -320 1520 -320 {lab=vdd}
N 20 -320 20 -270 {lab=vdd}
N 520 -320 520 -270 {lab=vdd}
N 1020 -320 1020 -270 {lab=vdd}
N 1520 -320 1520 -270 {lab=vdd}
N 20 -270 20 -240 {lab=vdd}
N 520 -270 520 -240 {lab=vdd}
N 1020 -270 1020 -240 {lab=vdd}
N 1520 -270 1520 -240 {lab=vdd}
N -300 0 -160 0 {lab=d}
N -160 -240 -160 0 {lab=d}
N -160 0 -160 80 {lab=d}
N -160 -240 -20 -240 {lab=d}
N -160 80 -20 80 {lab=d}
N 20 -210 20 -110 {lab=stack_p}
N 20 -50 20 0 {lab=inverted}
N 20 0 20 50 {lab=inverted}
N 20 0 400 0 {lab=inverted}
N 400 0 400 -80 {lab=inverted}
N 400 -80 480 -80 {lab=inverted}
N 520 -210 520 -160 {lab=precharged}
N 520 -160 520 -110 {lab=precharged}
N 520 -160 940 -160 {lab=precharged}
N 520 -50 520 50 {lab=stack_n}
N 940 -240 980 -240 {lab=precharged}
N 940 -240 940 -160 {lab=precharged}
N 940 -160 940 -80 {lab=precharged}
N 940 -80 980 -80 {lab=precharged}
N 1020 -210 1020 -160 {lab=held}
N 1020 -160 1020 -110 {lab=held}
N 1020 -160 1440 -160 {lab=held}
N 1020 -50 1020 50 {lab=stack_out}
N 1440 -240 1480 -240 {lab=held}
N 1440 -240 1440 -160 {lab=held}
N 1440 -160 1440 80 {lab=held}
N 1440 80 1480 80 {lab=held}
N 1520 -210 1520 -80 {lab=q}
N 1520 -80 1520 50 {lab=q}
N 1520 -80 2000 -80 {lab=q}
N 20 80 20 110 {lab=vss}
N 520 80 520 110 {lab=vss}
N 1020 80 1020 110 {lab=vss}
N 1520 80 1520 110 {lab=vss}
N 20 110 20 160 {lab=vss}
N 520 110 520 160 {lab=vss}
N 1020 110 1020 160 {lab=vss}
N 1520 110 1520 160 {lab=vss}
N -300 160 20 160 {lab=vss}
N 20 160 520 160 {lab=vss}
N 520 160 640 160 {lab=vss}
N 640 160 1020 160 {lab=vss}
N 1020 160 1140 160 {lab=vss}
N 1140 160 1520 160 {lab=vss}
N 20 -80 140 -80 {lab=vdd}
N 140 -80 140 -320 {lab=vdd}
N 520 -80 640 -80 {lab=vss}
N 640 -80 640 160 {lab=vss}
N 1020 -80 1140 -80 {lab=vss}
N 1140 -80 1140 160 {lab=vss}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 480 -240 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 480 80 0 0 {name=l3 lab=clk}
C {devices/lab_pin.sym} 980 80 0 0 {name=l4 lab=clk}
C {devices/lab_wire.sym} 20 -150 0 0 {name=l5 lab=stack_p}
C {devices/lab_wire.sym} 300 0 0 0 {name=l6 lab=inverted}
C {devices/lab_wire.sym} 840 -160 0 0 {name=l7 lab=precharged}
C {devices/lab_wire.sym} 520 10 0 0 {name=l8 lab=stack_n}
C {devices/lab_wire.sym} 1340 -160 0 0 {name=l9 lab=held}
C {devices/lab_wire.sym} 1020 10 0 0 {name=l10 lab=stack_out}
