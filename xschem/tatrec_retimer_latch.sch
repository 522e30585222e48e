v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SR LATCH} -300 -540 0 0 0.5 0.5 {}
T {RESET SIDE} -40 -420 0 0 0.3 0.3 {}
T {SET SIDE} 560 -420 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -170 0 0 {name=p1 lab=set_n}
C {devices/ipin.sym} -300 -110 0 0 {name=p2 lab=reset_n}
C {devices/opin.sym} 1400 -120 0 0 {name=p3 lab=q}
C {devices/iopin.sym} -300 -320 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 280 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -220 0 1 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M1 pulls q high while set_n is low,
when the sampler decided one} 1060 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -220 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M1, M2, M5, M6 small because the
latch drives only one flop input} 1060 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 1 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M3, M4, M7, M8 wider than the PMOS,
as each pull-down is a stack of two} 760 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -220 0 1 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 160 0 1 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -300 -320 20 -320 {lab=vdd}
N 20 -320 260 -320 {lab=vdd}
N 260 -320 620 -320 {lab=vdd}
N 620 -320 860 -320 {lab=vdd}
N 20 -320 20 -250 {lab=vdd}
N 260 -320 260 -250 {lab=vdd}
N 620 -320 620 -250 {lab=vdd}
N 860 -320 860 -250 {lab=vdd}
N 20 -250 20 -220 {lab=vdd}
N 260 -250 260 -220 {lab=vdd}
N 620 -250 620 -220 {lab=vdd}
N 860 -250 860 -220 {lab=vdd}
N -300 -110 -80 -110 {lab=reset_n}
N -80 -220 -80 -110 {lab=reset_n}
N -80 -110 -80 0 {lab=reset_n}
N -80 -220 -20 -220 {lab=reset_n}
N -80 0 -20 0 {lab=reset_n}
N 20 -190 20 -120 {lab=q_n}
N 260 -190 260 -120 {lab=q_n}
N 20 -120 260 -120 {lab=q_n}
N 20 -120 20 -30 {lab=q_n}
N 260 -120 480 -120 {lab=q_n}
N 480 -220 480 -120 {lab=q_n}
N 480 -120 480 160 {lab=q_n}
N 480 -220 580 -220 {lab=q_n}
N 480 160 580 160 {lab=q_n}
N 620 -190 620 -120 {lab=q}
N 860 -190 860 -120 {lab=q}
N 620 -120 860 -120 {lab=q}
N 620 -120 620 -80 {lab=q}
N 620 -80 620 -30 {lab=q}
N 620 -80 360 -80 {lab=q}
N 300 -220 360 -220 {lab=q}
N 360 -220 360 -80 {lab=q}
N 360 -80 360 160 {lab=q}
N 60 160 360 160 {lab=q}
N 860 -120 1400 -120 {lab=q}
N 900 -220 960 -220 {lab=set_n}
N 660 0 720 0 {lab=set_n}
N 20 30 20 130 {lab=stack_r}
N 620 30 620 130 {lab=stack_q}
N 20 0 120 0 {lab=vss}
N 620 0 560 0 {lab=vss}
N 20 160 20 190 {lab=vss}
N 620 160 620 190 {lab=vss}
N 20 190 20 280 {lab=vss}
N 620 190 620 280 {lab=vss}
N -300 280 20 280 {lab=vss}
N 20 280 620 280 {lab=vss}
C {devices/lab_pin.sym} 960 -220 0 1 {name=l1 lab=set_n}
C {devices/lab_pin.sym} 720 0 0 1 {name=l2 lab=set_n}
C {devices/lab_pin.sym} 120 0 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 560 0 0 0 {name=l4 lab=vss}
C {devices/lab_wire.sym} 200 -120 0 0 {name=l5 lab=q_n}
C {devices/lab_wire.sym} 20 80 0 0 {name=l6 lab=stack_r}
C {devices/lab_wire.sym} 620 80 0 0 {name=l7 lab=stack_q}
