v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -640 -40 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -640 40 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -640 100 0 0 {name=p3 lab=clk}
C {devices/opin.sym} 620 -340 0 0 {name=p4 lab=latch}
C {devices/opin.sym} 620 -300 0 0 {name=p5 lab=latch_b}
C {devices/iopin.sym} 620 -150 0 0 {name=p6 lab=mid}
C {devices/iopin.sym} 620 -110 0 0 {name=p7 lab=mid_b}
C {devices/iopin.sym} 80 100 0 0 {name=p8 lab=tail}
C {devices/iopin.sym} -640 -500 0 1 {name=p9 lab=vdd}
C {devices/iopin.sym} -640 160 0 1 {name=p10 lab=vss}
T {STRONGARM CORE} -640 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -400 0 1 {name=M_precharge l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -400 0 0 {name=M_precharge_b l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1.6 um, so the latch nodes
settle within the low clock
phase at ss and no decision
leaks into the next} -90 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -220 0 0 {name=M_cross_n l=0.25u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {regeneration pair, long
l against mismatch} -90 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -220 0 1 {name=M_cross_nb l=0.25u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -220 0 1 {name=M_precharge_mid l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clears the pair drains,
so no history is kept} 480 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -220 0 0 {name=M_precharge_mid_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -40 0 0 {name=M_input_p l=0.15u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {area for an offset sigma
of 6 mV} -90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -40 0 1 {name=M_input_n l=0.15u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N -160 -220 -120 -220 {lab=latch}
N -120 -220 120 -310 {lab=latch}
N 120 -310 200 -310 {lab=latch}
N 160 -220 120 -220 {lab=latch_b}
N 120 -220 -120 -310 {lab=latch_b}
N -120 -310 -200 -310 {lab=latch_b}
N -420 -190 -420 -130 {lab=mid_b}
N -420 -130 -200 -130 {lab=mid_b}
N 420 -190 420 -130 {lab=mid}
N 420 -130 200 -130 {lab=mid}
N -420 -250 -420 -500 {lab=vdd}
N 420 -250 420 -500 {lab=vdd}
N -640 -40 -240 -40 {lab=inp}
N -640 -500 -420 -500 {lab=vdd}
N -420 -500 -200 -500 {lab=vdd}
N -200 -500 200 -500 {lab=vdd}
N 200 -500 420 -500 {lab=vdd}
N -200 -430 -200 -500 {lab=vdd}
N 200 -430 200 -500 {lab=vdd}
N -200 -370 -200 -310 {lab=latch_b}
N -200 -310 -200 -250 {lab=latch_b}
N 200 -370 200 -310 {lab=latch}
N 200 -310 200 -250 {lab=latch}
N -200 -190 -200 -130 {lab=mid_b}
N -200 -130 -200 -70 {lab=mid_b}
N 200 -190 200 -130 {lab=mid}
N 200 -130 200 -70 {lab=mid}
N -200 -10 -200 40 {lab=tail}
N -200 40 0 40 {lab=tail}
N 0 40 200 40 {lab=tail}
N 200 40 200 -10 {lab=tail}
N 0 40 0 100 {lab=tail}
N 0 100 80 100 {lab=tail}
C {devices/lab_pin.sym} 200 -400 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -200 -400 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -240 -400 0 0 {name=l3 lab=clk}
C {devices/lab_pin.sym} 240 -400 0 1 {name=l4 lab=clk}
C {devices/lab_pin.sym} 200 -220 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} -200 -220 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 420 -220 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -420 -220 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} -460 -220 0 0 {name=l9 lab=clk}
C {devices/lab_pin.sym} 460 -220 0 1 {name=l10 lab=clk}
C {devices/lab_pin.sym} -200 -40 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 200 -40 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 240 -40 0 1 {name=l13 lab=inn}
C {devices/lab_wire.sym} -200 -270 0 0 {name=l14 lab=latch_b}
C {devices/lab_wire.sym} 200 -270 0 1 {name=l15 lab=latch}
C {devices/lab_wire.sym} -200 -90 0 0 {name=l16 lab=mid_b}
C {devices/lab_wire.sym} 200 -90 0 1 {name=l17 lab=mid}
C {devices/lab_wire.sym} 60 40 0 1 {name=l18 lab=tail}
