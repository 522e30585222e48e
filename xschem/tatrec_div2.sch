v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DIVIDE BY TWO} -300 -640 0 0 0.5 0.5 {}
T {TSPC INPUT STAGE} -60 -540 0 0 0.3 0.3 {}
T {PRECHARGE STAGE} 380 -540 0 0 0.3 0.3 {}
T {OUTPUT STAGE} 820 -540 0 0 0.3 0.3 {}
T {OUTPUT DRIVER} 1260 -540 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -160 0 0 {name=p1 lab=clk}
C {devices/opin.sym} 2200 -80 0 0 {name=p2 lab=clk_word}
C {devices/iopin.sym} -300 -440 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 280 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -320 0 0 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M1 and M2 in series, so
twice the width of M3} 80 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -160 0 0 {name=M2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 0 0 0 {name=M3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {narrow, a small load on clk_word} 80 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -160 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge only has half a period} 520 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide, so precharged falls
before the output stage dips} 520 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 160 0 0 {name=M6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M5, same stack} 520 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -160 0 0 {name=M7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one PMOS against
an NMOS stack} 960 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 0 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 160 0 0 {name=M9 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {narrow, limits the dip while
precharged falls} 960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -160 0 0 {name=M10 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M10, M11 a third of M12, M13} 1400 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -160 0 0 {name=M12 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the retimer, a controller
input and the wire} 1780 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 0 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/capa.sym} 2000 0 0 0 {name=Cw1 m=1 value=40f}
T {wire estimate,
200 um at 0.2 fF/um} 2040 60 0 0 0.2 0.2 {}
T {M1 and M3 take clk_word rather than state, which puts the two
driver inverters inside the loop as hold margin.} -60 340 0 0 0.25 0.25 {}
N -300 -440 0 -440 {lab=vdd}
N 0 -440 440 -440 {lab=vdd}
N 440 -440 880 -440 {lab=vdd}
N 880 -440 1320 -440 {lab=vdd}
N 1320 -440 1760 -440 {lab=vdd}
N 0 -440 0 -350 {lab=vdd}
N 0 -350 0 -320 {lab=vdd}
N 0 -290 0 -190 {lab=stack_p}
N -300 -160 -40 -160 {lab=clk}
N 0 -130 0 -80 {lab=inverted}
N 0 -80 0 -30 {lab=inverted}
N 0 -80 320 -80 {lab=inverted}
N 320 -80 320 0 {lab=inverted}
N 320 0 400 0 {lab=inverted}
N 0 0 0 30 {lab=vss}
N 0 30 0 280 {lab=vss}
N 440 -440 440 -190 {lab=vdd}
N 440 -190 440 -160 {lab=vdd}
N 440 -130 440 -80 {lab=precharged}
N 440 -80 440 -30 {lab=precharged}
N 440 -80 840 -80 {lab=precharged}
N 840 -160 840 0 {lab=precharged}
N 440 30 440 130 {lab=stack_n}
N 440 160 440 190 {lab=vss}
N 440 190 440 280 {lab=vss}
N 880 -440 880 -190 {lab=vdd}
N 880 -190 880 -160 {lab=vdd}
N 880 -130 880 -80 {lab=state}
N 880 -80 880 -30 {lab=state}
N 880 -80 1280 -80 {lab=state}
N 1280 -160 1280 0 {lab=state}
N 880 30 880 130 {lab=stack_out}
N 880 160 880 190 {lab=vss}
N 880 190 880 280 {lab=vss}
N 1320 -440 1320 -190 {lab=vdd}
N 1320 -190 1320 -160 {lab=vdd}
N 1320 -130 1320 -80 {lab=state_inverted}
N 1320 -80 1320 -30 {lab=state_inverted}
N 1320 -80 1720 -80 {lab=state_inverted}
N 1720 -160 1720 0 {lab=state_inverted}
N 1320 0 1320 30 {lab=vss}
N 1320 30 1320 280 {lab=vss}
N 1760 -440 1760 -190 {lab=vdd}
N 1760 -190 1760 -160 {lab=vdd}
N 1760 -130 1760 -80 {lab=clk_word}
N 1760 -80 1760 -30 {lab=clk_word}
N 1760 -80 2000 -80 {lab=clk_word}
N 2000 -80 2200 -80 {lab=clk_word}
N 2000 -80 2000 -30 {lab=clk_word}
N 1760 0 1760 30 {lab=vss}
N 1760 30 1760 280 {lab=vss}
N 2000 30 2000 280 {lab=vss}
N -300 280 0 280 {lab=vss}
N 0 280 440 280 {lab=vss}
N 440 280 880 280 {lab=vss}
N 880 280 1320 280 {lab=vss}
N 1320 280 1760 280 {lab=vss}
N 1760 280 2000 280 {lab=vss}
C {devices/lab_pin.sym} -40 -320 0 0 {name=l1 lab=clk_word}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 lab=clk_word}
C {devices/lab_pin.sym} 400 -160 0 0 {name=l3 lab=clk}
C {devices/lab_pin.sym} 400 160 0 0 {name=l4 lab=clk}
C {devices/lab_pin.sym} 840 160 0 0 {name=l5 lab=clk}
C {devices/lab_wire.sym} 0 -160 0 0 {name=l6 lab=vdd}
C {devices/lab_wire.sym} 440 0 0 0 {name=l7 lab=vss}
C {devices/lab_wire.sym} 880 0 0 0 {name=l8 lab=vss}
C {devices/lab_wire.sym} 0 -240 0 0 {name=l9 lab=stack_p}
C {devices/lab_wire.sym} 160 -80 0 0 {name=l10 lab=inverted}
C {devices/lab_wire.sym} 640 -80 0 0 {name=l11 lab=precharged}
C {devices/lab_wire.sym} 440 80 0 0 {name=l12 lab=stack_n}
C {devices/lab_wire.sym} 1080 -80 0 0 {name=l13 lab=state}
C {devices/lab_wire.sym} 880 80 0 0 {name=l14 lab=stack_out}
C {devices/lab_wire.sym} 1520 -80 0 0 {name=l15 lab=state_inverted}
