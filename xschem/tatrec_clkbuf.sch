v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK BUFFER} -300 -420 0 0 0.5 0.5 {}
T {The stages are skewed toward the rising edge of y, which times the samplers.} -300 -350 0 0 0.2 0.2 {}
T {MP1, MN1 small, so the ring tap sees
about 2 fF} 40 190 0 0 0.2 0.2 {}
T {MP2, MN2 skewed for a strong pull-up} 400 190 0 0 0.2 0.2 {}
T {MP3, MN3 skewed for a strong pull-down} 760 190 0 0 0.2 0.2 {}
T {MP4, MN4 drives one sampler clock,
the retimer and the wire} 1120 190 0 0 0.2 0.2 {}
N -60 -140 -60 0 {lab=a}
N -60 0 -60 140 {lab=a}
N -60 -140 -20 -140 {lab=a}
N -60 140 -20 140 {lab=a}
N 20 -110 20 0 {lab=s1}
N 20 0 20 110 {lab=s1}
N 20 -240 20 -170 {lab=vdd}
N 20 170 20 240 {lab=vss}
N 20 -170 20 -140 {lab=vdd}
N 20 140 20 170 {lab=vss}
N 300 -140 300 0 {lab=s1}
N 300 0 300 140 {lab=s1}
N 300 -140 340 -140 {lab=s1}
N 300 140 340 140 {lab=s1}
N 380 -110 380 0 {lab=s2}
N 380 0 380 110 {lab=s2}
N 380 -240 380 -170 {lab=vdd}
N 380 170 380 240 {lab=vss}
N 380 -170 380 -140 {lab=vdd}
N 380 140 380 170 {lab=vss}
N 660 -140 660 0 {lab=s2}
N 660 0 660 140 {lab=s2}
N 660 -140 700 -140 {lab=s2}
N 660 140 700 140 {lab=s2}
N 740 -110 740 0 {lab=s3}
N 740 0 740 110 {lab=s3}
N 740 -240 740 -170 {lab=vdd}
N 740 170 740 240 {lab=vss}
N 740 -170 740 -140 {lab=vdd}
N 740 140 740 170 {lab=vss}
N 1020 -140 1020 0 {lab=s3}
N 1020 0 1020 140 {lab=s3}
N 1020 -140 1060 -140 {lab=s3}
N 1020 140 1060 140 {lab=s3}
N 1100 -110 1100 0 {lab=y}
N 1100 0 1100 110 {lab=y}
N 1100 -240 1100 -170 {lab=vdd}
N 1100 170 1100 240 {lab=vss}
N 1100 -170 1100 -140 {lab=vdd}
N 1100 140 1100 170 {lab=vss}
N -240 0 -60 0 {lab=a}
N 20 0 300 0 {lab=s1}
N 380 0 660 0 {lab=s2}
N 740 0 1020 0 {lab=s3}
N 1100 0 1320 0 {lab=y}
N -300 -240 20 -240 {lab=vdd}
N -300 240 20 240 {lab=vss}
N 20 -240 380 -240 {lab=vdd}
N 20 240 380 240 {lab=vss}
N 380 -240 740 -240 {lab=vdd}
N 380 240 740 240 {lab=vss}
N 740 -240 1100 -240 {lab=vdd}
N 740 240 1100 240 {lab=vss}
C {devices/ipin.sym} -240 0 0 0 {name=p1 lab=a}
C {devices/opin.sym} 1320 0 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -300 -240 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 240 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -140 0 0 {name=MP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 140 0 0 {name=MN2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -140 0 0 {name=MP3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 140 0 0 {name=MN3 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -140 0 0 {name=MP4 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 140 0 0 {name=MN4 l=0.13u w=5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 170 0 0 0 {name=l1 lab=s1}
C {devices/lab_wire.sym} 530 0 0 0 {name=l2 lab=s2}
C {devices/lab_wire.sym} 890 0 0 0 {name=l3 lab=s3}
