v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 180 -500 0 0 {name=p1 lab=mid}
C {devices/ipin.sym} -240 -300 0 0 {name=p2 lab=cap0}
C {devices/ipin.sym} -240 -140 0 0 {name=p3 lab=cap1}
C {devices/ipin.sym} -240 20 0 0 {name=p4 lab=cap2}
C {devices/ipin.sym} -240 180 0 0 {name=p5 lab=cap3}
C {devices/ipin.sym} -240 340 0 0 {name=p6 lab=cap4}
C {devices/ipin.sym} -240 500 0 0 {name=p7 lab=cap5}
C {devices/iopin.sym} -240 620 0 1 {name=p8 lab=vss}
T {OFFSET TRIM} -240 -500 0 0 0.3 0.3 {}
T {A unit whose line is low holds an
inverted channel under mid while
the pair integrates. With its line
high only the overlap remains.} -240 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 1 {name=M_trim0 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.15 um by 0.4 um unit. One unit moves the
threshold by 1 mV at ss_cold and 2 mV at
ff_hot, so 63 units reach 40 mV with steps
below 2.5 mV at every corner.} 180 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 1 {name=M_trim1 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Narrow and long, because the overlap of a
unit with its line high loads the pair drain
on every decision. t_cq at ss grows 3 % on
the extracted slice, where 0.3 um by 0.22 um
units cost 8.5 % at tt on the schematic.} 180 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 1 {name=M_trim2 l=0.4u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 1 {name=M_trim3 l=0.4u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 1 {name=M_trim4 l=0.4u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 1 {name=M_trim5 l=0.4u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Two fingers at the common 0.4 um length keep
the binary ratio, so the code stays
monotonic.} 180 480 0 0 0.2 0.2 {}
N -20 -330 -20 -350 {lab=cap0}
N -20 -350 -160 -350 {lab=cap0}
N -160 -350 -160 -300 {lab=cap0}
N -160 -300 -160 -250 {lab=cap0}
N -160 -250 -20 -250 {lab=cap0}
N -20 -250 -20 -270 {lab=cap0}
N -240 -300 -160 -300 {lab=cap0}
N 20 -300 100 -300 {lab=mid}
N -20 -170 -20 -190 {lab=cap1}
N -20 -190 -160 -190 {lab=cap1}
N -160 -190 -160 -140 {lab=cap1}
N -160 -140 -160 -90 {lab=cap1}
N -160 -90 -20 -90 {lab=cap1}
N -20 -90 -20 -110 {lab=cap1}
N -240 -140 -160 -140 {lab=cap1}
N 20 -140 100 -140 {lab=mid}
N -20 -10 -20 -30 {lab=cap2}
N -20 -30 -160 -30 {lab=cap2}
N -160 -30 -160 20 {lab=cap2}
N -160 20 -160 70 {lab=cap2}
N -160 70 -20 70 {lab=cap2}
N -20 70 -20 50 {lab=cap2}
N -240 20 -160 20 {lab=cap2}
N 20 20 100 20 {lab=mid}
N -20 150 -20 130 {lab=cap3}
N -20 130 -160 130 {lab=cap3}
N -160 130 -160 180 {lab=cap3}
N -160 180 -160 230 {lab=cap3}
N -160 230 -20 230 {lab=cap3}
N -20 230 -20 210 {lab=cap3}
N -240 180 -160 180 {lab=cap3}
N 20 180 100 180 {lab=mid}
N -20 310 -20 290 {lab=cap4}
N -20 290 -160 290 {lab=cap4}
N -160 290 -160 340 {lab=cap4}
N -160 340 -160 390 {lab=cap4}
N -160 390 -20 390 {lab=cap4}
N -20 390 -20 370 {lab=cap4}
N -240 340 -160 340 {lab=cap4}
N 20 340 100 340 {lab=mid}
N -20 470 -20 450 {lab=cap5}
N -20 450 -160 450 {lab=cap5}
N -160 450 -160 500 {lab=cap5}
N -160 500 -160 550 {lab=cap5}
N -160 550 -20 550 {lab=cap5}
N -20 550 -20 530 {lab=cap5}
N -240 500 -160 500 {lab=cap5}
N 20 500 100 500 {lab=mid}
N 100 -500 100 -300 {lab=mid}
N 100 -300 100 -140 {lab=mid}
N 100 -140 100 20 {lab=mid}
N 100 20 100 180 {lab=mid}
N 100 180 100 340 {lab=mid}
N 100 340 100 500 {lab=mid}
N 100 -500 180 -500 {lab=mid}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 20 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} -20 180 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} -20 340 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} -20 500 0 0 {name=l6 lab=vss}
C {devices/lab_wire.sym} 100 -400 0 1 {name=l7 lab=mid}
