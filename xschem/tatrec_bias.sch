v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS AND REFERENCES} -700 -800 0 0 0.5 0.5 {}
T {BANDGAP CORE, CURRENT MODE} -620 -700 0 0 0.3 0.3 {}
T {AMPLIFIER} 1000 -700 0 0 0.3 0.3 {}
T {DAC REFERENCE} 2380 -700 0 0 0.3 0.3 {}
T {START-UP} -300 160 0 0 0.3 0.3 {}
T {CTLE TAIL REFERENCE} 2700 160 0 0 0.3 0.3 {}
C {devices/opin.sym} 3300 500 0 0 {name=p1 lab=vbn}
C {devices/opin.sym} 3300 -420 0 0 {name=p2 lab=iref_dac}
C {devices/iopin.sym} -700 -600 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -700 80 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -500 0 1 {name=MP1 l=2u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {MP1 4.8 uA a branch, at the density of
the amplifier loads so that gate_p sits
where mirror_p does} -420 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -500 0 0 {name=MP2 l=2u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {MP2 as MP1} 620 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} -20 -150 0 0 {name=Q1 model=pnpMPA w=2e-6 l=2e-6 m=1 spiceprefix=X}
T {Q1 substrate PNP. 0.80 V at -20 C
leaves 0.34 V for MP1 with vdd at 1.14 V} 90 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -270 0 0 {name=R1 w=1e-6 l=126e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {R1 33 kohm (1 x 126 um) carries the
delta Vbe of 8 to 1. Its length holds the
drift within 3 % from -20 to 110 C} 170 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 480 -110 0 0 {name=Q2 model=pnpMPA w=2e-6 l=2e-6 m=8 spiceprefix=X}
T {Q2 8 to 1 area ratio} 580 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 -250 0 0 {name=R2 w=1e-6 l=810e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {R2 209 kohm (1 x 810 um), 6.4 times R1
in the same material. It carries Vbe over
6.4 R1, so the branch goes as 1/R of
rppd alone} -620 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -250 0 0 {name=R3 w=1e-6 l=810e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {R3 as R2} 830 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -150 0 1 {name=MN1 l=2u w=2u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
T {MN1, MN2 NMOS pair at Vbe. The 9 to 8
fingers give 4 to 6 mV of offset, so
gate_p falls while both branches run on
their resistors alone} 1620 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -150 0 0 {name=MN2 l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -500 0 1 {name=MP3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -500 0 0 {name=MP4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP3, MP4 vbe_eight drives the output
through the mirror, as the eight-emitter
side has the larger gain} 1620 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 10 0 0 {name=MN3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN3 2.4 uA from the CTLE reference,
which needs no start-up, so the
amplifier runs before the core does} 1450 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1950 -450 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
T {C1 1.4 pF, the dominant
pole on gate_p} 2070 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 340 0 0 {name=MP7 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP7 an eighth of a core branch} 120 330 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} -20 650 0 0 {name=Q3 model=pnpMPA w=2e-6 l=2e-6 m=8 spiceprefix=X}
T {Q3 eight emitters at an eighth of the
branch, so vbe_one passes vbe_ref once
Q1 carries 1/64 of its branch, which it
never does in the resistor-only state.
vbe_ref sits 58 to 111 mV under vbe_one
in operation} 100 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 340 0 1 {name=MP8 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 340 0 0 {name=MP9 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP8, MP9 comparator loads,
2 um squares} 1120 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 570 0 0 {name=MN9 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN9, MN10 2 um squares keep the
offset to a few mV, well inside
the 58 mV margin} 630 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 570 0 1 {name=MN10 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 760 0 0 {name=MN11 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN11 0.4 to 0.65 uA from vbn} 920 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 620 0 0 {name=MN12 l=5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN12 0.1 to 0.25 uA, so running reads
low while the comparator has no input
at power-up} 1420 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 380 0 0 {name=M5 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 540 0 0 {name=M6 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M5, M6 form an inverter, as running
falls only to the comparator's tail
(0.28 V at tt) in the resistor-only
state, which a weak pull-up loses to M6} 1930 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 460 0 0 {name=M7 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M7 pulls gate_p down until Q1
conducts, against up to 2.4 uA
from MP4} 2420 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -500 0 0 {name=MP6 l=2u w=2u ng=1 m=17 model=sg13_lv_pmos spiceprefix=X}
T {MP6 4.25 branches, 22.1 uA at tt} 2620 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -300 0 1 {name=MN5 l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {MN5, MN6 stacked diode, so MN8
holds out_mid at the level of out_low} 2080 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -140 0 1 {name=MN6 l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 -300 0 0 {name=MN8 l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {MN8 cascode, as the DAC diode sits
anywhere from 0.62 to 0.85 V over
the corners} 2960 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 -140 0 0 {name=MN7 l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {MN7 as MN6} 2960 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 400 0 0 {name=R4 w=1e-6 l=72e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {R4 18.7 kohm (1 x 72 um) sets about
48 uA from vdd - vgs, so the tail
current tracks the rppd loads} 2830 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 600 0 0 {name=M8 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M8 CTLE tail unit, same w
and l as the tails} 2920 590 0 0 0.2 0.2 {}
N -700 -600 0 -600 {lab=vdd}
N 0 -600 500 -600 {lab=vdd}
N 500 -600 1120 -600 {lab=vdd}
N 1120 -600 1480 -600 {lab=vdd}
N 1480 -600 1950 -600 {lab=vdd}
N 1950 -600 2500 -600 {lab=vdd}
N 0 -600 0 -530 {lab=vdd}
N 0 -530 0 -500 {lab=vdd}
N 500 -600 500 -530 {lab=vdd}
N 500 -530 500 -500 {lab=vdd}
N 1120 -600 1120 -530 {lab=vdd}
N 1120 -530 1120 -500 {lab=vdd}
N 1480 -600 1480 -530 {lab=vdd}
N 1480 -530 1480 -500 {lab=vdd}
N 1950 -600 1950 -480 {lab=vdd}
N 2500 -600 2500 -530 {lab=vdd}
N 2500 -530 2500 -500 {lab=vdd}
N -700 80 -300 80 {lab=vss}
N -300 80 -80 80 {lab=vss}
N -80 80 0 80 {lab=vss}
N 0 80 420 80 {lab=vss}
N 420 80 500 80 {lab=vss}
N 500 80 800 80 {lab=vss}
N 800 80 1300 80 {lab=vss}
N 1300 80 2500 80 {lab=vss}
N 2500 80 2800 80 {lab=vss}
N 40 -500 460 -500 {lab=gate_p}
N 0 -470 0 -380 {lab=vbe_one}
N 0 -380 0 -180 {lab=vbe_one}
N -300 -380 0 -380 {lab=vbe_one}
N -300 -380 -300 -280 {lab=vbe_one}
N -300 -220 -300 80 {lab=vss}
N 0 -120 0 80 {lab=vss}
N -40 -150 -80 -150 {lab=vss}
N -80 -150 -80 80 {lab=vss}
N 500 -470 500 -380 {lab=vbe_eight}
N 500 -380 500 -300 {lab=vbe_eight}
N 500 -380 800 -380 {lab=vbe_eight}
N 800 -380 800 -280 {lab=vbe_eight}
N 800 -380 950 -380 {lab=vbe_eight}
N 950 -380 950 -150 {lab=vbe_eight}
N 950 -150 1080 -150 {lab=vbe_eight}
N 500 -240 500 -140 {lab=emitter_eight}
N 500 -80 500 80 {lab=vss}
N 460 -110 420 -110 {lab=vss}
N 420 -110 420 80 {lab=vss}
N 800 -220 800 80 {lab=vss}
N 1160 -500 1300 -500 {lab=mirror_p}
N 1300 -500 1440 -500 {lab=mirror_p}
N 1120 -470 1120 -400 {lab=mirror_p}
N 1120 -400 1120 -180 {lab=mirror_p}
N 1120 -400 1300 -400 {lab=mirror_p}
N 1300 -400 1300 -500 {lab=mirror_p}
N 1480 -470 1480 -320 {lab=gate_p}
N 1480 -320 1480 -180 {lab=gate_p}
N 1480 -320 1950 -320 {lab=gate_p}
N 1950 -420 1950 -320 {lab=gate_p}
N 1120 -150 1220 -150 {lab=vss}
N 1480 -150 1380 -150 {lab=vss}
N 1120 -120 1120 -60 {lab=tail}
N 1480 -120 1480 -60 {lab=tail}
N 1120 -60 1300 -60 {lab=tail}
N 1300 -60 1480 -60 {lab=tail}
N 1300 -60 1300 -20 {lab=tail}
N 1300 10 1300 40 {lab=vss}
N 1300 40 1300 80 {lab=vss}
N 2500 -470 2500 -400 {lab=out_high}
N 2500 -400 2500 -330 {lab=out_high}
N 2500 -400 2650 -400 {lab=out_high}
N 2650 -400 2650 -300 {lab=out_high}
N 2540 -300 2650 -300 {lab=out_high}
N 2650 -300 2760 -300 {lab=out_high}
N 2500 -270 2500 -220 {lab=out_low}
N 2500 -220 2500 -170 {lab=out_low}
N 2500 -220 2650 -220 {lab=out_low}
N 2650 -220 2650 -140 {lab=out_low}
N 2540 -140 2650 -140 {lab=out_low}
N 2650 -140 2760 -140 {lab=out_low}
N 2500 -140 2500 -110 {lab=vss}
N 2500 -110 2500 80 {lab=vss}
N 2500 -300 2400 -300 {lab=vss}
N 2800 -330 2800 -420 {lab=iref_dac}
N 2800 -420 3300 -420 {lab=iref_dac}
N 2800 -270 2800 -170 {lab=out_mid}
N 2800 -300 2900 -300 {lab=vss}
N 2800 -140 2800 -110 {lab=vss}
N 2800 -110 2800 80 {lab=vss}
N -300 260 0 260 {lab=vdd}
N 0 260 600 260 {lab=vdd}
N 600 260 1000 260 {lab=vdd}
N 1000 260 1800 260 {lab=vdd}
N 1800 260 2800 260 {lab=vdd}
N 0 260 0 310 {lab=vdd}
N 0 310 0 340 {lab=vdd}
N 600 260 600 310 {lab=vdd}
N 600 310 600 340 {lab=vdd}
N 1000 260 1000 310 {lab=vdd}
N 1000 310 1000 340 {lab=vdd}
N 1800 260 1800 350 {lab=vdd}
N 1800 350 1800 380 {lab=vdd}
N 2800 260 2800 370 {lab=vdd}
N -300 900 -80 900 {lab=vss}
N -80 900 0 900 {lab=vss}
N 0 900 800 900 {lab=vss}
N 800 900 1300 900 {lab=vss}
N 1300 900 1800 900 {lab=vss}
N 1800 900 2300 900 {lab=vss}
N 2300 900 2800 900 {lab=vss}
N 0 370 0 500 {lab=vbe_ref}
N 0 500 0 620 {lab=vbe_ref}
N 0 680 0 900 {lab=vss}
N -40 650 -80 650 {lab=vss}
N -80 650 -80 900 {lab=vss}
N 640 340 800 340 {lab=sense_diode}
N 800 340 960 340 {lab=sense_diode}
N 600 370 600 420 {lab=sense_diode}
N 600 420 600 540 {lab=sense_diode}
N 600 420 800 420 {lab=sense_diode}
N 800 420 800 340 {lab=sense_diode}
N 1000 370 1000 460 {lab=running}
N 1000 460 1000 540 {lab=running}
N 1000 460 1300 460 {lab=running}
N 1300 460 1740 460 {lab=running}
N 1300 460 1300 590 {lab=running}
N 600 570 700 570 {lab=vss}
N 1000 570 900 570 {lab=vss}
N 600 600 600 660 {lab=sense_tail}
N 1000 600 1000 660 {lab=sense_tail}
N 600 660 800 660 {lab=sense_tail}
N 800 660 1000 660 {lab=sense_tail}
N 800 660 800 730 {lab=sense_tail}
N 800 760 800 790 {lab=vss}
N 800 790 800 900 {lab=vss}
N 1300 620 1300 650 {lab=vss}
N 1300 650 1300 900 {lab=vss}
N 1740 380 1740 460 {lab=running}
N 1740 460 1740 540 {lab=running}
N 1740 380 1760 380 {lab=running}
N 1740 540 1760 540 {lab=running}
N 1800 410 1800 460 {lab=start}
N 1800 460 1800 510 {lab=start}
N 1800 460 2260 460 {lab=start}
N 1800 540 1800 570 {lab=vss}
N 1800 570 1800 900 {lab=vss}
N 2300 430 2300 380 {lab=gate_p}
N 2300 460 2300 490 {lab=vss}
N 2300 490 2300 900 {lab=vss}
N 2800 430 2800 500 {lab=vbn}
N 2800 500 2800 570 {lab=vbn}
N 2720 500 2800 500 {lab=vbn}
N 2720 500 2720 600 {lab=vbn}
N 2720 600 2760 600 {lab=vbn}
N 2800 500 3300 500 {lab=vbn}
N 2800 600 2800 630 {lab=vss}
N 2800 630 2800 900 {lab=vss}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 1520 -150 0 1 {name=l3 lab=vbe_one}
C {devices/lab_pin.sym} 1260 10 0 0 {name=l4 lab=vbn}
C {devices/lab_pin.sym} 2460 -500 0 0 {name=l5 lab=gate_p}
C {devices/lab_pin.sym} 2400 -300 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 2900 -300 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -300 260 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} -300 900 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} -40 340 0 0 {name=l10 lab=gate_p}
C {devices/lab_pin.sym} 560 570 0 0 {name=l11 lab=vbe_one}
C {devices/lab_pin.sym} 1040 570 0 1 {name=l12 lab=vbe_ref}
C {devices/lab_pin.sym} 700 570 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 900 570 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 760 760 0 0 {name=l15 lab=vbn}
C {devices/lab_pin.sym} 1260 620 0 0 {name=l16 lab=vbn}
C {devices/lab_pin.sym} 2300 380 0 1 {name=l17 lab=gate_p}
C {devices/lab_wire.sym} 250 -500 0 0 {name=l18 lab=gate_p}
C {devices/lab_wire.sym} 0 -300 0 0 {name=l19 lab=vbe_one}
C {devices/lab_wire.sym} 650 -380 0 0 {name=l20 lab=vbe_eight}
C {devices/lab_wire.sym} 500 -190 0 0 {name=l21 lab=emitter_eight}
C {devices/lab_wire.sym} 1220 -400 0 0 {name=l22 lab=mirror_p}
C {devices/lab_wire.sym} 1700 -320 0 0 {name=l23 lab=gate_p}
C {devices/lab_wire.sym} 1220 -60 0 0 {name=l24 lab=tail}
C {devices/lab_wire.sym} 2590 -400 0 0 {name=l25 lab=out_high}
C {devices/lab_wire.sym} 2590 -220 0 0 {name=l26 lab=out_low}
C {devices/lab_wire.sym} 2800 -220 0 0 {name=l27 lab=out_mid}
C {devices/lab_wire.sym} 0 500 0 0 {name=l28 lab=vbe_ref}
C {devices/lab_wire.sym} 720 420 0 0 {name=l29 lab=sense_diode}
C {devices/lab_wire.sym} 1150 460 0 0 {name=l30 lab=running}
C {devices/lab_wire.sym} 720 660 0 0 {name=l31 lab=sense_tail}
C {devices/lab_wire.sym} 2000 460 0 0 {name=l32 lab=start}
