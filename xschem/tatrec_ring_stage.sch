v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RING STAGE} -960 -680 0 0 0.5 0.5 {}
T {TRUE SIDE} -700 -560 0 0 0.3 0.3 {}
T {KEEPER} -80 -560 0 0 0.3 0.3 {}
T {COMPLEMENT SIDE} 520 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -900 -80 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -900 -20 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 920 -100 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 920 -60 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -900 160 0 0 {name=p5 lab=ctl}
C {devices/ipin.sym} -900 -320 0 0 {name=p6 lab=rbp}
C {devices/iopin.sym} -960 -480 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -960 320 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -660 -320 0 0 {name=MPSp l=0.3u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {4 starve units, sized to match
the NMOS starve current} -560 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -660 -160 0 0 {name=MPp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPp, MNp at minimum length, as
the starve devices set the edge rate} -560 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 0 0 0 {name=MNp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 160 0 0 {name=MNSp l=0.3u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {4 units of the ctl diode's 25} -560 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -320 0 1 {name=MPSn l=0.3u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -160 0 1 {name=MPn l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 0 0 1 {name=MNn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 160 0 1 {name=MNSn l=0.3u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {MPSn to MNSn as the true side} 320 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -320 0 0 {name=MKSp l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MKSp, MKSn 1 unit each, a
quarter of an inverter's current} 80 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -160 0 1 {name=MKPa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -160 0 0 {name=MKPb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 1 {name=MKNa l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MKNb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 160 0 0 {name=MKSn l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MKPa to MKNb form a weak latch
that keeps outp and outn complementary} 80 220 0 0 0.2 0.2 {}
N -960 -480 -640 -480 {lab=vdd}
N -640 -480 0 -480 {lab=vdd}
N 0 -480 640 -480 {lab=vdd}
N -640 -480 -640 -350 {lab=vdd}
N 0 -480 0 -350 {lab=vdd}
N 640 -480 640 -350 {lab=vdd}
N -640 -350 -640 -320 {lab=vdd}
N 0 -350 0 -320 {lab=vdd}
N 640 -350 640 -320 {lab=vdd}
N -900 -320 -680 -320 {lab=rbp}
N -640 -290 -640 -190 {lab=high_p}
N 640 -290 640 -190 {lab=high_n}
N -900 -80 -680 -80 {lab=inp}
N -680 -160 -680 -80 {lab=inp}
N -680 -80 -680 0 {lab=inp}
N 680 -160 680 -80 {lab=inn}
N 680 -80 680 0 {lab=inn}
N 680 -80 740 -80 {lab=inn}
N -640 -130 -640 -100 {lab=outp}
N -640 -100 -640 -30 {lab=outp}
N -640 -100 -220 -100 {lab=outp}
N -220 -100 180 -100 {lab=outp}
N -220 -130 -220 -100 {lab=outp}
N -220 -100 -220 -30 {lab=outp}
N 640 -130 640 -60 {lab=outn}
N 640 -60 640 -30 {lab=outn}
N 640 -60 220 -60 {lab=outn}
N 220 -60 -180 -60 {lab=outn}
N 220 -130 220 -60 {lab=outn}
N 220 -60 220 -30 {lab=outn}
N -180 -160 -180 0 {lab=outn}
N 180 -160 180 0 {lab=outp}
N -220 -190 -220 -240 {lab=keep_high}
N -220 -240 0 -240 {lab=keep_high}
N 0 -240 220 -240 {lab=keep_high}
N 220 -240 220 -190 {lab=keep_high}
N 0 -290 0 -240 {lab=keep_high}
N -220 30 -220 80 {lab=keep_low}
N -220 80 0 80 {lab=keep_low}
N 0 80 220 80 {lab=keep_low}
N 220 80 220 30 {lab=keep_low}
N 0 130 0 80 {lab=keep_low}
N -640 30 -640 130 {lab=low_p}
N 640 30 640 130 {lab=low_n}
N -900 160 -680 160 {lab=ctl}
N -640 160 -640 190 {lab=vss}
N 0 160 0 190 {lab=vss}
N 640 160 640 190 {lab=vss}
N -640 190 -640 320 {lab=vss}
N 0 190 0 320 {lab=vss}
N 640 190 640 320 {lab=vss}
N -960 320 -640 320 {lab=vss}
N -640 320 0 320 {lab=vss}
N 0 320 640 320 {lab=vss}
C {devices/lab_pin.sym} -40 -320 0 0 {name=l1 lab=rbp}
C {devices/lab_pin.sym} 680 -320 0 1 {name=l2 lab=rbp}
C {devices/lab_pin.sym} -40 160 0 0 {name=l3 lab=ctl}
C {devices/lab_pin.sym} 680 160 0 1 {name=l4 lab=ctl}
C {devices/lab_pin.sym} 740 -80 0 1 {name=l5 lab=inn}
C {devices/lab_wire.sym} -640 -160 0 0 {name=l6 lab=vdd}
C {devices/lab_wire.sym} -640 0 0 0 {name=l7 lab=vss}
C {devices/lab_wire.sym} 640 -160 0 1 {name=l8 lab=vdd}
C {devices/lab_wire.sym} 640 0 0 1 {name=l9 lab=vss}
C {devices/lab_wire.sym} -220 -160 0 1 {name=l10 lab=vdd}
C {devices/lab_wire.sym} 220 -160 0 0 {name=l11 lab=vdd}
C {devices/lab_wire.sym} -220 0 0 1 {name=l12 lab=vss}
C {devices/lab_wire.sym} 220 0 0 0 {name=l13 lab=vss}
C {devices/lab_wire.sym} -640 -240 0 0 {name=l14 lab=high_p}
C {devices/lab_wire.sym} 640 -240 0 0 {name=l15 lab=high_n}
C {devices/lab_wire.sym} -640 80 0 0 {name=l16 lab=low_p}
C {devices/lab_wire.sym} 640 80 0 0 {name=l17 lab=low_n}
C {devices/lab_wire.sym} -400 -100 0 0 {name=l18 lab=outp}
C {devices/lab_wire.sym} 480 -60 0 0 {name=l19 lab=outn}
C {devices/lab_wire.sym} -100 -240 0 0 {name=l20 lab=keep_high}
C {devices/lab_wire.sym} -100 80 0 0 {name=l21 lab=keep_low}
