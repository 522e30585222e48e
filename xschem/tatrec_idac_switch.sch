v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {COARSE UNIT SWITCH} -300 -380 0 0 0.5 0.5 {}
C {devices/ipin.sym} -500 -120 0 0 {name=p1 lab=vcas}
C {devices/ipin.sym} -500 80 0 0 {name=p2 lab=c}
C {devices/ipin.sym} -500 320 0 0 {name=p3 lab=d}
C {devices/iopin.sym} -500 -260 0 1 {name=p4 lab=source}
C {devices/iopin.sym} 900 -20 0 0 {name=p5 lab=common}
C {devices/opin.sym} -100 200 0 0 {name=p6 lab=ctl}
C {devices/opin.sym} 300 200 0 0 {name=p7 lab=dump}
C {devices/iopin.sym} -500 -400 0 1 {name=p8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MK l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode, the unit drains never move} 120 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 80 0 0 {name=MSc l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {to ctl} -160 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 80 0 0 {name=MSd l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {to dump, as MSc} 240 150 0 0 0.2 0.2 {}
T {Keep m=1 on every device here, as the instance m counts the coarse units. ngspice-45 gives an
inner device the instance m in place of its own. common is a port so that the copies share it,
because netgen merges them into one device only when every terminal is shared.} 360 230 0 0 0.2 0.2 {}
N -500 -260 20 -260 {}
N 20 -260 20 -150 {}
N -500 -120 -20 -120 {}
N 20 -90 20 -20 {}
N -180 -20 20 -20 {}
N 20 -20 220 -20 {}
N 220 -20 900 -20 {}
N -180 -20 -180 50 {}
N 220 -20 220 50 {}
N -500 80 -220 80 {}
N -500 320 100 320 {}
N 100 320 100 80 {}
N 100 80 180 80 {}
N -180 110 -180 200 {}
N -180 200 -100 200 {}
N 220 110 220 200 {}
N 220 200 300 200 {}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -180 80 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 220 80 0 0 {name=l3 lab=vdd}
