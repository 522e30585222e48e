v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RETIMER} -300 -1240 0 0 0.5 0.5 {}
T {DATA SAMPLES} -300 -300 0 0 0.4 0.4 {}
T {SR LATCHES} -60 -200 0 0 0.3 0.3 {}
T {hold the decision through precharge} -60 -160 0 0 0.2 0.2 {}
T {FIRST CAPTURE} 440 -200 0 0 0.3 0.3 {}
T {7 or 8 phases after the sampler} 440 -160 0 0 0.2 0.2 {}
T {SECOND CAPTURE} 940 -200 0 0 0.3 0.3 {}
T {on ph5, ph6 or ph7} 940 -160 0 0 0.2 0.2 {}
T {HALF-WORD BANK} 1440 -200 0 0 0.3 0.3 {}
T {falling edge of clk_word} 1440 -160 0 0 0.2 0.2 {}
T {OUTPUT BANK} 1940 -200 0 0 0.3 0.3 {}
T {rising edge of clk_word} 1940 -160 0 0 0.2 0.2 {}
T {EDGE SAMPLES} 2700 -300 0 0 0.4 0.4 {}
T {SR LATCHES} 2940 -200 0 0 0.3 0.3 {}
T {hold the decision through precharge} 2940 -160 0 0 0.2 0.2 {}
T {FIRST CAPTURE} 3440 -200 0 0 0.3 0.3 {}
T {7 or 8 phases after the sampler} 3440 -160 0 0 0.2 0.2 {}
T {SECOND CAPTURE} 3940 -200 0 0 0.3 0.3 {}
T {on ph5, ph6 or ph7} 3940 -160 0 0 0.2 0.2 {}
T {HALF-WORD BANK} 4440 -200 0 0 0.3 0.3 {}
T {falling edge of clk_word} 4440 -160 0 0 0.2 0.2 {}
T {OUTPUT BANK} 4940 -200 0 0 0.3 0.3 {}
T {rising edge of clk_word} 4940 -160 0 0 0.2 0.2 {}
T {No second capture for e3, d4 and e4,
whose first capture already falls on
ph5 or ph6.} 3860 1360 0 0 0.2 0.2 {}
T {WORD CLOCK BUFFER} 1920 -1120 0 0 0.3 0.3 {}
T {M1, M2 drive ten flop clocks and the
second inverter, about 80 fF
Cw1 is 75 um of wire at 0.2 fF/um} 1920 -580 0 0 0.2 0.2 {}
T {M3, M4 drive twenty flop clocks and
the wire, about 130 fF
Cw2 is 150 um of wire at 0.2 fF/um} 2500 -580 0 0 0.2 0.2 {}
T {PHASE WIRES} -300 -1120 0 0 0.3 0.3 {}
T {Cw3 to Cw12 are 10 fF each, 50 um of wire at 0.2 fF/um} -300 -1080 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 20 0 0 {name=p1 lab=d0}
C {devices/ipin.sym} -300 -20 0 0 {name=p2 lab=db0}
C {devices/ipin.sym} -300 460 0 0 {name=p3 lab=d1}
C {devices/ipin.sym} -300 420 0 0 {name=p4 lab=db1}
C {devices/ipin.sym} -300 900 0 0 {name=p5 lab=d2}
C {devices/ipin.sym} -300 860 0 0 {name=p6 lab=db2}
C {devices/ipin.sym} -300 1340 0 0 {name=p7 lab=d3}
C {devices/ipin.sym} -300 1300 0 0 {name=p8 lab=db3}
C {devices/ipin.sym} -300 1780 0 0 {name=p9 lab=d4}
C {devices/ipin.sym} -300 1740 0 0 {name=p10 lab=db4}
C {devices/ipin.sym} 2700 20 0 0 {name=p11 lab=e0}
C {devices/ipin.sym} 2700 -20 0 0 {name=p12 lab=eb0}
C {devices/ipin.sym} 2700 460 0 0 {name=p13 lab=e1}
C {devices/ipin.sym} 2700 420 0 0 {name=p14 lab=eb1}
C {devices/ipin.sym} 2700 900 0 0 {name=p15 lab=e2}
C {devices/ipin.sym} 2700 860 0 0 {name=p16 lab=eb2}
C {devices/ipin.sym} 2700 1340 0 0 {name=p17 lab=e3}
C {devices/ipin.sym} 2700 1300 0 0 {name=p18 lab=eb3}
C {devices/ipin.sym} 2700 1780 0 0 {name=p19 lab=e4}
C {devices/ipin.sym} 2700 1740 0 0 {name=p20 lab=eb4}
C {devices/ipin.sym} -240 -1000 0 0 {name=p21 lab=ph0}
C {devices/ipin.sym} 20 -1000 0 0 {name=p22 lab=ph1}
C {devices/ipin.sym} 280 -1000 0 0 {name=p23 lab=ph2}
C {devices/ipin.sym} 540 -1000 0 0 {name=p24 lab=ph3}
C {devices/ipin.sym} 800 -1000 0 0 {name=p25 lab=ph4}
C {devices/ipin.sym} -240 -760 0 0 {name=p26 lab=ph5}
C {devices/ipin.sym} 20 -760 0 0 {name=p27 lab=ph6}
C {devices/ipin.sym} 280 -760 0 0 {name=p28 lab=ph7}
C {devices/ipin.sym} 540 -760 0 0 {name=p29 lab=ph8}
C {devices/ipin.sym} 800 -760 0 0 {name=p30 lab=ph9}
C {devices/ipin.sym} 1920 -820 0 0 {name=p31 lab=clk_word}
C {devices/opin.sym} 2300 -20 0 0 {name=p32 lab=data0}
C {devices/opin.sym} 2300 420 0 0 {name=p33 lab=data1}
C {devices/opin.sym} 2300 860 0 0 {name=p34 lab=data2}
C {devices/opin.sym} 2300 1300 0 0 {name=p35 lab=data3}
C {devices/opin.sym} 2300 1740 0 0 {name=p36 lab=data4}
C {devices/opin.sym} 2300 180 0 0 {name=p37 lab=data5}
C {devices/opin.sym} 2300 620 0 0 {name=p38 lab=data6}
C {devices/opin.sym} 2300 1060 0 0 {name=p39 lab=data7}
C {devices/opin.sym} 2300 1500 0 0 {name=p40 lab=data8}
C {devices/opin.sym} 2300 1940 0 0 {name=p41 lab=data9}
C {devices/opin.sym} 5300 -20 0 0 {name=p42 lab=edge0}
C {devices/opin.sym} 5300 420 0 0 {name=p43 lab=edge1}
C {devices/opin.sym} 5300 860 0 0 {name=p44 lab=edge2}
C {devices/opin.sym} 5300 1300 0 0 {name=p45 lab=edge3}
C {devices/opin.sym} 5300 1740 0 0 {name=p46 lab=edge4}
C {devices/opin.sym} 5300 180 0 0 {name=p47 lab=edge5}
C {devices/opin.sym} 5300 620 0 0 {name=p48 lab=edge6}
C {devices/opin.sym} 5300 1060 0 0 {name=p49 lab=edge7}
C {devices/opin.sym} 5300 1500 0 0 {name=p50 lab=edge8}
C {devices/opin.sym} 5300 1940 0 0 {name=p51 lab=edge9}
C {devices/iopin.sym} 1920 -1020 0 1 {name=p52 lab=vdd}
C {devices/iopin.sym} 1920 -620 0 1 {name=p53 lab=vss}
C {tatrec_retimer_latch.sym} 0 0 0 0 {name=xlatch_d0}
C {tatrec_retimer_flop.sym} 500 0 0 0 {name=xfirst_d0}
C {tatrec_retimer_flop.sym} 1000 0 0 0 {name=xsecond_d0}
C {tatrec_retimer_flop.sym} 1500 0 0 0 {name=xolder_d0}
C {tatrec_retimer_flop.sym} 2000 0 0 0 {name=xout_data0}
C {tatrec_retimer_flop.sym} 2000 200 0 0 {name=xout_data5}
C {tatrec_retimer_latch.sym} 3000 0 0 0 {name=xlatch_e0}
C {tatrec_retimer_flop.sym} 3500 0 0 0 {name=xfirst_e0}
C {tatrec_retimer_flop.sym} 4000 0 0 0 {name=xsecond_e0}
C {tatrec_retimer_flop.sym} 4500 0 0 0 {name=xolder_e0}
C {tatrec_retimer_flop.sym} 5000 0 0 0 {name=xout_edge0}
C {tatrec_retimer_flop.sym} 5000 200 0 0 {name=xout_edge5}
C {tatrec_retimer_latch.sym} 0 440 0 0 {name=xlatch_d1}
C {tatrec_retimer_flop.sym} 500 440 0 0 {name=xfirst_d1}
C {tatrec_retimer_flop.sym} 1000 440 0 0 {name=xsecond_d1}
C {tatrec_retimer_flop.sym} 1500 440 0 0 {name=xolder_d1}
C {tatrec_retimer_flop.sym} 2000 440 0 0 {name=xout_data1}
C {tatrec_retimer_flop.sym} 2000 640 0 0 {name=xout_data6}
C {tatrec_retimer_latch.sym} 3000 440 0 0 {name=xlatch_e1}
C {tatrec_retimer_flop.sym} 3500 440 0 0 {name=xfirst_e1}
C {tatrec_retimer_flop.sym} 4000 440 0 0 {name=xsecond_e1}
C {tatrec_retimer_flop.sym} 4500 440 0 0 {name=xolder_e1}
C {tatrec_retimer_flop.sym} 5000 440 0 0 {name=xout_edge1}
C {tatrec_retimer_flop.sym} 5000 640 0 0 {name=xout_edge6}
C {tatrec_retimer_latch.sym} 0 880 0 0 {name=xlatch_d2}
C {tatrec_retimer_flop.sym} 500 880 0 0 {name=xfirst_d2}
C {tatrec_retimer_flop.sym} 1000 880 0 0 {name=xsecond_d2}
C {tatrec_retimer_flop.sym} 1500 880 0 0 {name=xolder_d2}
C {tatrec_retimer_flop.sym} 2000 880 0 0 {name=xout_data2}
C {tatrec_retimer_flop.sym} 2000 1080 0 0 {name=xout_data7}
C {tatrec_retimer_latch.sym} 3000 880 0 0 {name=xlatch_e2}
C {tatrec_retimer_flop.sym} 3500 880 0 0 {name=xfirst_e2}
C {tatrec_retimer_flop.sym} 4000 880 0 0 {name=xsecond_e2}
C {tatrec_retimer_flop.sym} 4500 880 0 0 {name=xolder_e2}
C {tatrec_retimer_flop.sym} 5000 880 0 0 {name=xout_edge2}
C {tatrec_retimer_flop.sym} 5000 1080 0 0 {name=xout_edge7}
C {tatrec_retimer_latch.sym} 0 1320 0 0 {name=xlatch_d3}
C {tatrec_retimer_flop.sym} 500 1320 0 0 {name=xfirst_d3}
C {tatrec_retimer_flop.sym} 1000 1320 0 0 {name=xsecond_d3}
C {tatrec_retimer_flop.sym} 1500 1320 0 0 {name=xolder_d3}
C {tatrec_retimer_flop.sym} 2000 1320 0 0 {name=xout_data3}
C {tatrec_retimer_flop.sym} 2000 1520 0 0 {name=xout_data8}
C {tatrec_retimer_latch.sym} 3000 1320 0 0 {name=xlatch_e3}
C {tatrec_retimer_flop.sym} 3500 1320 0 0 {name=xfirst_e3}
C {tatrec_retimer_flop.sym} 4500 1320 0 0 {name=xolder_e3}
C {tatrec_retimer_flop.sym} 5000 1320 0 0 {name=xout_edge3}
C {tatrec_retimer_flop.sym} 5000 1520 0 0 {name=xout_edge8}
C {tatrec_retimer_latch.sym} 0 1760 0 0 {name=xlatch_d4}
C {tatrec_retimer_flop.sym} 500 1760 0 0 {name=xfirst_d4}
C {tatrec_retimer_flop.sym} 1500 1760 0 0 {name=xolder_d4}
C {tatrec_retimer_flop.sym} 2000 1760 0 0 {name=xout_data4}
C {tatrec_retimer_flop.sym} 2000 1960 0 0 {name=xout_data9}
C {tatrec_retimer_latch.sym} 3000 1760 0 0 {name=xlatch_e4}
C {tatrec_retimer_flop.sym} 3500 1760 0 0 {name=xfirst_e4}
C {tatrec_retimer_flop.sym} 4500 1760 0 0 {name=xolder_e4}
C {tatrec_retimer_flop.sym} 5000 1760 0 0 {name=xout_edge4}
C {tatrec_retimer_flop.sym} 5000 1960 0 0 {name=xout_edge9}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -920 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -720 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -920 0 0 {name=M3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -720 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/capa.sym} 2440 -720 0 0 {name=Cw1 m=1 value=15f}
C {devices/capa.sym} 2940 -720 0 0 {name=Cw2 m=1 value=30f}
C {devices/capa.sym} -100 -930 0 0 {name=Cw3 m=1 value=10f}
C {devices/capa.sym} 160 -930 0 0 {name=Cw4 m=1 value=10f}
C {devices/capa.sym} 420 -930 0 0 {name=Cw5 m=1 value=10f}
C {devices/capa.sym} 680 -930 0 0 {name=Cw6 m=1 value=10f}
C {devices/capa.sym} 940 -930 0 0 {name=Cw7 m=1 value=10f}
C {devices/capa.sym} -100 -690 0 0 {name=Cw8 m=1 value=10f}
C {devices/capa.sym} 160 -690 0 0 {name=Cw9 m=1 value=10f}
C {devices/capa.sym} 420 -690 0 0 {name=Cw10 m=1 value=10f}
C {devices/capa.sym} 680 -690 0 0 {name=Cw11 m=1 value=10f}
C {devices/capa.sym} 940 -690 0 0 {name=Cw12 m=1 value=10f}
N -300 -20 -80 -20 {lab=db0}
N -300 20 -80 20 {lab=d0}
N 80 -20 420 -20 {lab=held_d0}
N 580 -20 920 -20 {lab=first_d0}
N 1080 -20 1160 -20 {lab=second_d0}
N 1160 -20 1420 -20 {lab=second_d0}
N 1160 -20 1160 180 {lab=second_d0}
N 1160 180 1920 180 {lab=second_d0}
N 1580 -20 1920 -20 {lab=older_d0}
N 2080 -20 2300 -20 {lab=data0}
N 2080 180 2300 180 {lab=data5}
N 2700 -20 2920 -20 {lab=eb0}
N 2700 20 2920 20 {lab=e0}
N 3080 -20 3420 -20 {lab=held_e0}
N 3580 -20 3920 -20 {lab=first_e0}
N 4080 -20 4160 -20 {lab=second_e0}
N 4160 -20 4420 -20 {lab=second_e0}
N 4160 -20 4160 180 {lab=second_e0}
N 4160 180 4920 180 {lab=second_e0}
N 4580 -20 4920 -20 {lab=older_e0}
N 5080 -20 5300 -20 {lab=edge0}
N 5080 180 5300 180 {lab=edge5}
N -300 420 -80 420 {lab=db1}
N -300 460 -80 460 {lab=d1}
N 80 420 420 420 {lab=held_d1}
N 580 420 920 420 {lab=first_d1}
N 1080 420 1160 420 {lab=second_d1}
N 1160 420 1420 420 {lab=second_d1}
N 1160 420 1160 620 {lab=second_d1}
N 1160 620 1920 620 {lab=second_d1}
N 1580 420 1920 420 {lab=older_d1}
N 2080 420 2300 420 {lab=data1}
N 2080 620 2300 620 {lab=data6}
N 2700 420 2920 420 {lab=eb1}
N 2700 460 2920 460 {lab=e1}
N 3080 420 3420 420 {lab=held_e1}
N 3580 420 3920 420 {lab=first_e1}
N 4080 420 4160 420 {lab=second_e1}
N 4160 420 4420 420 {lab=second_e1}
N 4160 420 4160 620 {lab=second_e1}
N 4160 620 4920 620 {lab=second_e1}
N 4580 420 4920 420 {lab=older_e1}
N 5080 420 5300 420 {lab=edge1}
N 5080 620 5300 620 {lab=edge6}
N -300 860 -80 860 {lab=db2}
N -300 900 -80 900 {lab=d2}
N 80 860 420 860 {lab=held_d2}
N 580 860 920 860 {lab=first_d2}
N 1080 860 1160 860 {lab=second_d2}
N 1160 860 1420 860 {lab=second_d2}
N 1160 860 1160 1060 {lab=second_d2}
N 1160 1060 1920 1060 {lab=second_d2}
N 1580 860 1920 860 {lab=older_d2}
N 2080 860 2300 860 {lab=data2}
N 2080 1060 2300 1060 {lab=data7}
N 2700 860 2920 860 {lab=eb2}
N 2700 900 2920 900 {lab=e2}
N 3080 860 3420 860 {lab=held_e2}
N 3580 860 3920 860 {lab=first_e2}
N 4080 860 4160 860 {lab=second_e2}
N 4160 860 4420 860 {lab=second_e2}
N 4160 860 4160 1060 {lab=second_e2}
N 4160 1060 4920 1060 {lab=second_e2}
N 4580 860 4920 860 {lab=older_e2}
N 5080 860 5300 860 {lab=edge2}
N 5080 1060 5300 1060 {lab=edge7}
N -300 1300 -80 1300 {lab=db3}
N -300 1340 -80 1340 {lab=d3}
N 80 1300 420 1300 {lab=held_d3}
N 580 1300 920 1300 {lab=first_d3}
N 1080 1300 1160 1300 {lab=second_d3}
N 1160 1300 1420 1300 {lab=second_d3}
N 1160 1300 1160 1500 {lab=second_d3}
N 1160 1500 1920 1500 {lab=second_d3}
N 1580 1300 1920 1300 {lab=older_d3}
N 2080 1300 2300 1300 {lab=data3}
N 2080 1500 2300 1500 {lab=data8}
N 2700 1300 2920 1300 {lab=eb3}
N 2700 1340 2920 1340 {lab=e3}
N 3080 1300 3420 1300 {lab=held_e3}
N 3580 1300 4160 1300 {lab=first_e3}
N 4160 1300 4420 1300 {lab=first_e3}
N 4160 1300 4160 1500 {lab=first_e3}
N 4160 1500 4920 1500 {lab=first_e3}
N 4580 1300 4920 1300 {lab=older_e3}
N 5080 1300 5300 1300 {lab=edge3}
N 5080 1500 5300 1500 {lab=edge8}
N -300 1740 -80 1740 {lab=db4}
N -300 1780 -80 1780 {lab=d4}
N 80 1740 420 1740 {lab=held_d4}
N 580 1740 1160 1740 {lab=first_d4}
N 1160 1740 1420 1740 {lab=first_d4}
N 1160 1740 1160 1940 {lab=first_d4}
N 1160 1940 1920 1940 {lab=first_d4}
N 1580 1740 1920 1740 {lab=older_d4}
N 2080 1740 2300 1740 {lab=data4}
N 2080 1940 2300 1940 {lab=data9}
N 2700 1740 2920 1740 {lab=eb4}
N 2700 1780 2920 1780 {lab=e4}
N 3080 1740 3420 1740 {lab=held_e4}
N 3580 1740 4160 1740 {lab=first_e4}
N 4160 1740 4420 1740 {lab=first_e4}
N 4160 1740 4160 1940 {lab=first_e4}
N 4160 1940 4920 1940 {lab=first_e4}
N 4580 1740 4920 1740 {lab=older_e4}
N 5080 1740 5300 1740 {lab=edge4}
N 5080 1940 5300 1940 {lab=edge9}
N 1920 -1020 2220 -1020 {lab=vdd}
N 2220 -1020 2720 -1020 {lab=vdd}
N 2220 -1020 2220 -950 {lab=vdd}
N 2220 -950 2220 -920 {lab=vdd}
N 2220 -720 2220 -690 {lab=vss}
N 2220 -690 2220 -620 {lab=vss}
N 2720 -1020 2720 -950 {lab=vdd}
N 2720 -950 2720 -920 {lab=vdd}
N 2720 -720 2720 -690 {lab=vss}
N 2720 -690 2720 -620 {lab=vss}
N 1920 -620 2220 -620 {lab=vss}
N 2220 -620 2440 -620 {lab=vss}
N 2440 -620 2720 -620 {lab=vss}
N 2720 -620 2940 -620 {lab=vss}
N 2120 -920 2120 -820 {lab=clk_word}
N 2120 -820 2120 -720 {lab=clk_word}
N 2120 -920 2180 -920 {lab=clk_word}
N 2120 -720 2180 -720 {lab=clk_word}
N 2220 -890 2220 -820 {lab=word_inverted}
N 2220 -820 2220 -750 {lab=word_inverted}
N 2220 -820 2440 -820 {lab=word_inverted}
N 2440 -820 2440 -750 {lab=word_inverted}
N 2440 -690 2440 -620 {lab=vss}
N 2620 -920 2620 -820 {lab=word_inverted}
N 2620 -820 2620 -720 {lab=word_inverted}
N 2620 -920 2680 -920 {lab=word_inverted}
N 2620 -720 2680 -720 {lab=word_inverted}
N 2720 -890 2720 -820 {lab=word_delayed}
N 2720 -820 2720 -750 {lab=word_delayed}
N 2720 -820 2940 -820 {lab=word_delayed}
N 2940 -820 2940 -750 {lab=word_delayed}
N 2940 -690 2940 -620 {lab=vss}
N 1920 -820 2120 -820 {lab=clk_word}
N 2440 -820 2620 -820 {lab=word_inverted}
N -240 -1000 -100 -1000 {lab=ph0}
N -100 -1000 -100 -960 {lab=ph0}
N -100 -900 -100 -860 {lab=vss}
N -260 -860 -100 -860 {lab=vss}
N 20 -1000 160 -1000 {lab=ph1}
N 160 -1000 160 -960 {lab=ph1}
N 160 -900 160 -860 {lab=vss}
N -100 -860 160 -860 {lab=vss}
N 280 -1000 420 -1000 {lab=ph2}
N 420 -1000 420 -960 {lab=ph2}
N 420 -900 420 -860 {lab=vss}
N 160 -860 420 -860 {lab=vss}
N 540 -1000 680 -1000 {lab=ph3}
N 680 -1000 680 -960 {lab=ph3}
N 680 -900 680 -860 {lab=vss}
N 420 -860 680 -860 {lab=vss}
N 800 -1000 940 -1000 {lab=ph4}
N 940 -1000 940 -960 {lab=ph4}
N 940 -900 940 -860 {lab=vss}
N 680 -860 940 -860 {lab=vss}
N -240 -760 -100 -760 {lab=ph5}
N -100 -760 -100 -720 {lab=ph5}
N -100 -660 -100 -620 {lab=vss}
N -260 -620 -100 -620 {lab=vss}
N 20 -760 160 -760 {lab=ph6}
N 160 -760 160 -720 {lab=ph6}
N 160 -660 160 -620 {lab=vss}
N -100 -620 160 -620 {lab=vss}
N 280 -760 420 -760 {lab=ph7}
N 420 -760 420 -720 {lab=ph7}
N 420 -660 420 -620 {lab=vss}
N 160 -620 420 -620 {lab=vss}
N 540 -760 680 -760 {lab=ph8}
N 680 -760 680 -720 {lab=ph8}
N 680 -660 680 -620 {lab=vss}
N 420 -620 680 -620 {lab=vss}
N 800 -760 940 -760 {lab=ph9}
N 940 -760 940 -720 {lab=ph9}
N 940 -660 940 -620 {lab=vss}
N 680 -620 940 -620 {lab=vss}
C {devices/lab_pin.sym} 0 -60 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 60 0 1 {name=l2 lab=vss}
C {devices/lab_wire.sym} 300 -20 0 0 {name=l3 lab=held_d0}
C {devices/lab_pin.sym} 500 -60 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 500 60 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 420 20 0 0 {name=l6 lab=ph8}
C {devices/lab_wire.sym} 800 -20 0 0 {name=l7 lab=first_d0}
C {devices/lab_pin.sym} 1000 -60 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 1000 60 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 920 20 0 0 {name=l10 lab=ph5}
C {devices/lab_wire.sym} 1340 -20 0 0 {name=l11 lab=second_d0}
C {devices/lab_pin.sym} 1500 -60 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 1500 60 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 1420 20 0 0 {name=l14 lab=word_inverted}
C {devices/lab_wire.sym} 1800 -20 0 0 {name=l15 lab=older_d0}
C {devices/lab_pin.sym} 2000 -60 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 2000 60 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1920 20 0 0 {name=l18 lab=word_delayed}
C {devices/lab_pin.sym} 2000 140 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 2000 260 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1920 220 0 0 {name=l21 lab=word_delayed}
C {devices/lab_pin.sym} 3000 -60 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 3000 60 0 1 {name=l23 lab=vss}
C {devices/lab_wire.sym} 3300 -20 0 0 {name=l24 lab=held_e0}
C {devices/lab_pin.sym} 3500 -60 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 3500 60 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 3420 20 0 0 {name=l27 lab=ph8}
C {devices/lab_wire.sym} 3800 -20 0 0 {name=l28 lab=first_e0}
C {devices/lab_pin.sym} 4000 -60 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 4000 60 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 3920 20 0 0 {name=l31 lab=ph5}
C {devices/lab_wire.sym} 4340 -20 0 0 {name=l32 lab=second_e0}
C {devices/lab_pin.sym} 4500 -60 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 4500 60 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 4420 20 0 0 {name=l35 lab=word_inverted}
C {devices/lab_wire.sym} 4800 -20 0 0 {name=l36 lab=older_e0}
C {devices/lab_pin.sym} 5000 -60 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 5000 60 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 4920 20 0 0 {name=l39 lab=word_delayed}
C {devices/lab_pin.sym} 5000 140 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 5000 260 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 4920 220 0 0 {name=l42 lab=word_delayed}
C {devices/lab_pin.sym} 0 380 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 0 500 0 1 {name=l44 lab=vss}
C {devices/lab_wire.sym} 300 420 0 0 {name=l45 lab=held_d1}
C {devices/lab_pin.sym} 500 380 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 500 500 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 420 460 0 0 {name=l48 lab=ph9}
C {devices/lab_wire.sym} 800 420 0 0 {name=l49 lab=first_d1}
C {devices/lab_pin.sym} 1000 380 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1000 500 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 920 460 0 0 {name=l52 lab=ph6}
C {devices/lab_wire.sym} 1340 420 0 0 {name=l53 lab=second_d1}
C {devices/lab_pin.sym} 1500 380 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1500 500 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1420 460 0 0 {name=l56 lab=word_inverted}
C {devices/lab_wire.sym} 1800 420 0 0 {name=l57 lab=older_d1}
C {devices/lab_pin.sym} 2000 380 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 2000 500 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1920 460 0 0 {name=l60 lab=word_delayed}
C {devices/lab_pin.sym} 2000 580 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 2000 700 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1920 660 0 0 {name=l63 lab=word_delayed}
C {devices/lab_pin.sym} 3000 380 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 3000 500 0 1 {name=l65 lab=vss}
C {devices/lab_wire.sym} 3300 420 0 0 {name=l66 lab=held_e1}
C {devices/lab_pin.sym} 3500 380 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 3500 500 0 1 {name=l68 lab=vss}
C {devices/lab_pin.sym} 3420 460 0 0 {name=l69 lab=ph0}
C {devices/lab_wire.sym} 3800 420 0 0 {name=l70 lab=first_e1}
C {devices/lab_pin.sym} 4000 380 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 4000 500 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 3920 460 0 0 {name=l73 lab=ph6}
C {devices/lab_wire.sym} 4340 420 0 0 {name=l74 lab=second_e1}
C {devices/lab_pin.sym} 4500 380 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 4500 500 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 4420 460 0 0 {name=l77 lab=word_inverted}
C {devices/lab_wire.sym} 4800 420 0 0 {name=l78 lab=older_e1}
C {devices/lab_pin.sym} 5000 380 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 5000 500 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 4920 460 0 0 {name=l81 lab=word_delayed}
C {devices/lab_pin.sym} 5000 580 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 5000 700 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 4920 660 0 0 {name=l84 lab=word_delayed}
C {devices/lab_pin.sym} 0 820 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 0 940 0 1 {name=l86 lab=vss}
C {devices/lab_wire.sym} 300 860 0 0 {name=l87 lab=held_d2}
C {devices/lab_pin.sym} 500 820 0 1 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 500 940 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 420 900 0 0 {name=l90 lab=ph1}
C {devices/lab_wire.sym} 800 860 0 0 {name=l91 lab=first_d2}
C {devices/lab_pin.sym} 1000 820 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 1000 940 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 920 900 0 0 {name=l94 lab=ph7}
C {devices/lab_wire.sym} 1340 860 0 0 {name=l95 lab=second_d2}
C {devices/lab_pin.sym} 1500 820 0 1 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 1500 940 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l98 lab=word_inverted}
C {devices/lab_wire.sym} 1800 860 0 0 {name=l99 lab=older_d2}
C {devices/lab_pin.sym} 2000 820 0 1 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 2000 940 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 1920 900 0 0 {name=l102 lab=word_delayed}
C {devices/lab_pin.sym} 2000 1020 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 2000 1140 0 1 {name=l104 lab=vss}
C {devices/lab_pin.sym} 1920 1100 0 0 {name=l105 lab=word_delayed}
C {devices/lab_pin.sym} 3000 820 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 3000 940 0 1 {name=l107 lab=vss}
C {devices/lab_wire.sym} 3300 860 0 0 {name=l108 lab=held_e2}
C {devices/lab_pin.sym} 3500 820 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 3500 940 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 3420 900 0 0 {name=l111 lab=ph2}
C {devices/lab_wire.sym} 3800 860 0 0 {name=l112 lab=first_e2}
C {devices/lab_pin.sym} 4000 820 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 4000 940 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 3920 900 0 0 {name=l115 lab=ph7}
C {devices/lab_wire.sym} 4340 860 0 0 {name=l116 lab=second_e2}
C {devices/lab_pin.sym} 4500 820 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 4500 940 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 4420 900 0 0 {name=l119 lab=word_inverted}
C {devices/lab_wire.sym} 4800 860 0 0 {name=l120 lab=older_e2}
C {devices/lab_pin.sym} 5000 820 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 5000 940 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 4920 900 0 0 {name=l123 lab=word_delayed}
C {devices/lab_pin.sym} 5000 1020 0 1 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 5000 1140 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 4920 1100 0 0 {name=l126 lab=word_delayed}
C {devices/lab_pin.sym} 0 1260 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 0 1380 0 1 {name=l128 lab=vss}
C {devices/lab_wire.sym} 300 1300 0 0 {name=l129 lab=held_d3}
C {devices/lab_pin.sym} 500 1260 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 500 1380 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 420 1340 0 0 {name=l132 lab=ph3}
C {devices/lab_wire.sym} 800 1300 0 0 {name=l133 lab=first_d3}
C {devices/lab_pin.sym} 1000 1260 0 1 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 1000 1380 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 920 1340 0 0 {name=l136 lab=ph7}
C {devices/lab_wire.sym} 1340 1300 0 0 {name=l137 lab=second_d3}
C {devices/lab_pin.sym} 1500 1260 0 1 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 1500 1380 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1420 1340 0 0 {name=l140 lab=word_inverted}
C {devices/lab_wire.sym} 1800 1300 0 0 {name=l141 lab=older_d3}
C {devices/lab_pin.sym} 2000 1260 0 1 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 2000 1380 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1920 1340 0 0 {name=l144 lab=word_delayed}
C {devices/lab_pin.sym} 2000 1460 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 2000 1580 0 1 {name=l146 lab=vss}
C {devices/lab_pin.sym} 1920 1540 0 0 {name=l147 lab=word_delayed}
C {devices/lab_pin.sym} 3000 1260 0 1 {name=l148 lab=vdd}
C {devices/lab_pin.sym} 3000 1380 0 1 {name=l149 lab=vss}
C {devices/lab_wire.sym} 3300 1300 0 0 {name=l150 lab=held_e3}
C {devices/lab_pin.sym} 3500 1260 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 3500 1380 0 1 {name=l152 lab=vss}
C {devices/lab_pin.sym} 3420 1340 0 0 {name=l153 lab=ph5}
C {devices/lab_wire.sym} 3800 1300 0 0 {name=l154 lab=first_e3}
C {devices/lab_pin.sym} 4500 1260 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 4500 1380 0 1 {name=l156 lab=vss}
C {devices/lab_pin.sym} 4420 1340 0 0 {name=l157 lab=word_inverted}
C {devices/lab_wire.sym} 4800 1300 0 0 {name=l158 lab=older_e3}
C {devices/lab_pin.sym} 5000 1260 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 5000 1380 0 1 {name=l160 lab=vss}
C {devices/lab_pin.sym} 4920 1340 0 0 {name=l161 lab=word_delayed}
C {devices/lab_pin.sym} 5000 1460 0 1 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 5000 1580 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 4920 1540 0 0 {name=l164 lab=word_delayed}
C {devices/lab_pin.sym} 0 1700 0 1 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 0 1820 0 1 {name=l166 lab=vss}
C {devices/lab_wire.sym} 300 1740 0 0 {name=l167 lab=held_d4}
C {devices/lab_pin.sym} 500 1700 0 1 {name=l168 lab=vdd}
C {devices/lab_pin.sym} 500 1820 0 1 {name=l169 lab=vss}
C {devices/lab_pin.sym} 420 1780 0 0 {name=l170 lab=ph5}
C {devices/lab_wire.sym} 800 1740 0 0 {name=l171 lab=first_d4}
C {devices/lab_pin.sym} 1500 1700 0 1 {name=l172 lab=vdd}
C {devices/lab_pin.sym} 1500 1820 0 1 {name=l173 lab=vss}
C {devices/lab_pin.sym} 1420 1780 0 0 {name=l174 lab=word_inverted}
C {devices/lab_wire.sym} 1800 1740 0 0 {name=l175 lab=older_d4}
C {devices/lab_pin.sym} 2000 1700 0 1 {name=l176 lab=vdd}
C {devices/lab_pin.sym} 2000 1820 0 1 {name=l177 lab=vss}
C {devices/lab_pin.sym} 1920 1780 0 0 {name=l178 lab=word_delayed}
C {devices/lab_pin.sym} 2000 1900 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 2000 2020 0 1 {name=l180 lab=vss}
C {devices/lab_pin.sym} 1920 1980 0 0 {name=l181 lab=word_delayed}
C {devices/lab_pin.sym} 3000 1700 0 1 {name=l182 lab=vdd}
C {devices/lab_pin.sym} 3000 1820 0 1 {name=l183 lab=vss}
C {devices/lab_wire.sym} 3300 1740 0 0 {name=l184 lab=held_e4}
C {devices/lab_pin.sym} 3500 1700 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 3500 1820 0 1 {name=l186 lab=vss}
C {devices/lab_pin.sym} 3420 1780 0 0 {name=l187 lab=ph6}
C {devices/lab_wire.sym} 3800 1740 0 0 {name=l188 lab=first_e4}
C {devices/lab_pin.sym} 4500 1700 0 1 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 4500 1820 0 1 {name=l190 lab=vss}
C {devices/lab_pin.sym} 4420 1780 0 0 {name=l191 lab=word_inverted}
C {devices/lab_wire.sym} 4800 1740 0 0 {name=l192 lab=older_e4}
C {devices/lab_pin.sym} 5000 1700 0 1 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 5000 1820 0 1 {name=l194 lab=vss}
C {devices/lab_pin.sym} 4920 1780 0 0 {name=l195 lab=word_delayed}
C {devices/lab_pin.sym} 5000 1900 0 1 {name=l196 lab=vdd}
C {devices/lab_pin.sym} 5000 2020 0 1 {name=l197 lab=vss}
C {devices/lab_pin.sym} 4920 1980 0 0 {name=l198 lab=word_delayed}
C {devices/lab_wire.sym} 2580 -820 0 0 {name=l199 lab=word_inverted}
C {devices/lab_wire.sym} 2900 -820 0 0 {name=l200 lab=word_delayed}
C {devices/lab_pin.sym} -260 -860 0 0 {name=l201 lab=vss}
C {devices/lab_pin.sym} -260 -620 0 0 {name=l202 lab=vss}
