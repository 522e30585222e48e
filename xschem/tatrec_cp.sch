v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CHARGE PUMP} -300 -1080 0 0 0.5 0.5 {}
T {The pump is biased from a replica of the ring's diode, so that its units stay a fixed share of the control current
whatever the reference gives at the locked code.} -300 -1010 0 0 0.2 0.2 {}
T {CONTROL CURRENT REPLICA} -100 -900 0 0 0.3 0.3 {}
T {DUMP} 860 -900 0 0 0.3 0.3 {}
T {DOWN BIAS AND CASCODE GATES} 1340 -900 0 0 0.3 0.3 {}
T {PUMP UNITS} 160 -140 0 0 0.3 0.3 {}
T {one finger of the ring's diode,
so 1/25 of the control current} 140 -380 0 0 0.2 0.2 {}
T {holds the replica drain at the dump level,
near ctl, so that its current does not follow
pbias. In triode at ss_cold, where pbias
is already near ctl} 140 -520 0 0 0.2 0.2 {}
T {32 fingers taken from the
dump's standing current} 620 -760 0 0 0.2 0.2 {}
T {16 fingers' current each, as in
the cascodes, so vlevel is one
cascode gate voltage above the dump} 620 -520 0 0 0.2 0.2 {}
T {71 DAC-sized fingers, one DAC unit each at
the tt lock code, so an UP unit is 2.06 % of
the control current there. With the gates
on pbias the pole is near 10 MHz, so pbias
does not follow a 400 ps pulse} 140 -800 0 0 0.2 0.2 {}
T {36/38 of an UP unit} 1580 -760 0 0 0.2 0.2 {}
T {as the DAC's vbn diode,
DN units copy its fingers} 1580 -340 0 0 0.2 0.2 {}
T {as the DAC cascodes, its
current follows the UP units} 2060 -760 0 0 0.2 0.2 {}
T {DN unit drains near 0.25 V} 2540 -340 0 0 0.2 0.2 {}
T {idle UP units feed the idle DN units,
this and the level diode keep the
dump diode on} 1100 -760 0 0 0.2 0.2 {}
T {tracks ctl at every code,
as its current does} 1100 -340 0 0 0.2 0.2 {}
T {Five identical units, one per UP and DN pair} 160 -100 0 0 0.2 0.2 {}
N -40 -720 -20 -720 {lab=pbias}
N -40 -720 -40 -660 {lab=pbias}
N -40 -660 20 -660 {lab=pbias}
N 20 -690 20 -660 {lab=pbias}
N 20 -660 20 -570 {lab=pbias}
N 20 -510 20 -390 {lab=rep}
N -70 -540 20 -540 {lab=vss}
N -60 -360 -20 -360 {lab=ctl}
N 20 -750 20 -720 {lab=vdd}
N 20 -360 20 -330 {lab=vss}
N 420 -720 460 -720 {lab=pbias}
N 500 -750 500 -720 {lab=vdd}
N 440 -540 460 -540 {lab=vlevel}
N 440 -600 440 -540 {lab=vlevel}
N 440 -600 500 -600 {lab=vlevel}
N 500 -690 500 -600 {lab=vlevel}
N 500 -600 500 -570 {lab=vlevel}
N 60 -540 440 -540 {lab=vlevel}
N 500 -540 590 -540 {lab=vss}
N 500 -510 500 -450 {lab=pump_dump}
N 900 -720 940 -720 {lab=pbias}
N 980 -750 980 -720 {lab=vdd}
N 980 -360 980 -330 {lab=vss}
N 980 -690 980 -450 {lab=pump_dump}
N 980 -450 980 -390 {lab=pump_dump}
N 920 -360 940 -360 {lab=pump_dump}
N 920 -450 920 -360 {lab=pump_dump}
N 500 -450 920 -450 {lab=pump_dump}
N 920 -450 980 -450 {lab=pump_dump}
N 1380 -720 1420 -720 {lab=pbias}
N 1460 -750 1460 -720 {lab=vdd}
N 1460 -360 1460 -330 {lab=vss}
N 1400 -360 1420 -360 {lab=nbias}
N 1400 -450 1400 -360 {lab=nbias}
N 1400 -450 1460 -450 {lab=nbias}
N 1460 -690 1460 -450 {lab=nbias}
N 1460 -450 1460 -420 {lab=nbias}
N 1460 -420 1460 -390 {lab=nbias}
N 1460 -420 1860 -420 {lab=nbias}
N 1860 -420 1860 -360 {lab=nbias}
N 1860 -360 1900 -360 {lab=nbias}
N 1940 -360 1940 -330 {lab=vss}
N 1940 -750 1940 -720 {lab=vdd}
N 1880 -720 1900 -720 {lab=vcasp}
N 1880 -720 1880 -660 {lab=vcasp}
N 1880 -660 1940 -660 {lab=vcasp}
N 1940 -690 1940 -660 {lab=vcasp}
N 1940 -660 1940 -390 {lab=vcasp}
N 2340 -720 2380 -720 {lab=pbias}
N 2420 -750 2420 -720 {lab=vdd}
N 2420 -360 2420 -330 {lab=vss}
N 2360 -360 2380 -360 {lab=vcasn}
N 2360 -450 2360 -360 {lab=vcasn}
N 2360 -450 2420 -450 {lab=vcasn}
N 2420 -690 2420 -450 {lab=vcasn}
N 2420 -450 2420 -390 {lab=vcasn}
N -300 -820 20 -820 {lab=vdd}
N -300 -260 20 -260 {lab=vss}
N 20 -820 500 -820 {lab=vdd}
N 20 -260 500 -260 {lab=vss}
N 500 -820 980 -820 {lab=vdd}
N 500 -260 980 -260 {lab=vss}
N 980 -820 1460 -820 {lab=vdd}
N 980 -260 1460 -260 {lab=vss}
N 1460 -820 1940 -820 {lab=vdd}
N 1460 -260 1940 -260 {lab=vss}
N 1940 -820 2420 -820 {lab=vdd}
N 1940 -260 2420 -260 {lab=vss}
N 20 -820 20 -750 {lab=vdd}
N 500 -820 500 -750 {lab=vdd}
N 980 -820 980 -750 {lab=vdd}
N 1460 -820 1460 -750 {lab=vdd}
N 1940 -820 1940 -750 {lab=vdd}
N 2420 -820 2420 -750 {lab=vdd}
N 20 -330 20 -260 {lab=vss}
N 980 -330 980 -260 {lab=vss}
N 1460 -330 1460 -260 {lab=vss}
N 1940 -330 1940 -260 {lab=vss}
N 2420 -330 2420 -260 {lab=vss}
N 100 40 160 40 {lab=up0,up1,up2,up3,up4}
N 100 80 160 80 {lab=dn0,dn1,dn2,dn3,dn4}
N -300 400 60 400 {lab=cp_en}
N 60 120 60 400 {lab=cp_en}
N 60 120 160 120 {lab=cp_en}
N 220 -60 220 -20 {lab=vdd}
N 300 -60 300 -20 {lab=pbias}
N 380 -60 380 -20 {lab=vcasp}
N 220 180 220 220 {lab=vss}
N 300 180 300 220 {lab=nbias}
N 380 180 380 220 {lab=vcasn}
N 440 60 2800 60 {lab=ctl}
N 440 100 500 100 {lab=pump_dump}
C {devices/ipin.sym} -300 -40 0 0 {name=p1 lab=up0}
C {devices/ipin.sym} -300 0 0 0 {name=p2 lab=up1}
C {devices/ipin.sym} -300 40 0 0 {name=p3 lab=up2}
C {devices/ipin.sym} -300 80 0 0 {name=p4 lab=up3}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=up4}
C {devices/ipin.sym} -300 180 0 0 {name=p6 lab=dn0}
C {devices/ipin.sym} -300 220 0 0 {name=p7 lab=dn1}
C {devices/ipin.sym} -300 260 0 0 {name=p8 lab=dn2}
C {devices/ipin.sym} -300 300 0 0 {name=p9 lab=dn3}
C {devices/ipin.sym} -300 340 0 0 {name=p10 lab=dn4}
C {devices/ipin.sym} -300 400 0 0 {name=p11 lab=cp_en}
C {devices/iopin.sym} 2800 60 0 0 {name=p12 lab=ctl}
C {devices/iopin.sym} -300 -820 0 1 {name=p13 lab=vdd}
C {devices/iopin.sym} -300 -260 0 1 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -360 0 0 {name=MREP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -540 0 1 {name=MREPC l=0.3u w=1u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -720 0 0 {name=MPL l=2.0u w=0.5u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -540 0 0 {name=MLEVEL l=0.3u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -720 0 0 {name=MPB l=2.0u w=0.5u ng=1 m=71 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -720 0 0 {name=MPN l=2.0u w=0.5u ng=1 m=36 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -360 0 0 {name=MNB l=2.0u w=1.0u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -360 0 0 {name=MNCP l=2.0u w=1.0u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -720 0 0 {name=MCASP l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -720 0 0 {name=MPCN l=2.0u w=0.5u ng=1 m=36 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -360 0 0 {name=MCASN l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -720 0 0 {name=MPDUMP l=2.0u w=0.5u ng=1 m=96 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -360 0 0 {name=MNDUMP l=0.3u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {tatrec_cp_unit.sym} 300 80 0 0 {name=xunit[0:4]}
C {devices/lab_wire.sym} 20 -610 0 0 {name=l1 lab=pbias}
C {devices/lab_wire.sym} 20 -450 0 0 {name=l2 lab=rep}
C {devices/lab_pin.sym} -70 -540 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} -60 -360 0 0 {name=l4 lab=ctl}
C {devices/lab_pin.sym} 420 -720 0 0 {name=l5 lab=pbias}
C {devices/lab_wire.sym} 240 -540 0 0 {name=l6 lab=vlevel}
C {devices/lab_pin.sym} 590 -540 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 900 -720 0 0 {name=l8 lab=pbias}
C {devices/lab_wire.sym} 720 -450 0 0 {name=l9 lab=pump_dump}
C {devices/lab_pin.sym} 1380 -720 0 0 {name=l10 lab=pbias}
C {devices/lab_wire.sym} 1680 -420 0 0 {name=l11 lab=nbias}
C {devices/lab_wire.sym} 1940 -540 0 0 {name=l12 lab=vcasp}
C {devices/lab_pin.sym} 2340 -720 0 0 {name=l13 lab=pbias}
C {devices/lab_wire.sym} 2420 -540 0 0 {name=l14 lab=vcasn}
C {devices/lab_pin.sym} 100 40 0 0 {name=l15 lab=up0,up1,up2,up3,up4}
C {devices/lab_pin.sym} 100 80 0 0 {name=l16 lab=dn0,dn1,dn2,dn3,dn4}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 300 -60 0 1 {name=l18 lab=pbias}
C {devices/lab_pin.sym} 380 -60 0 1 {name=l19 lab=vcasp}
C {devices/lab_pin.sym} 220 220 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 300 220 0 1 {name=l21 lab=nbias}
C {devices/lab_pin.sym} 380 220 0 1 {name=l22 lab=vcasn}
C {devices/lab_pin.sym} 500 100 0 1 {name=l23 lab=pump_dump}
