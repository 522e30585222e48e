v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DATA SAMPLER} -60 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M_data_precharge l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch node precharge} 60 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk_d}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=data_latch}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M_data_precharge_b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=clk_d}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 lab=data_latch_b}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M_data_cross_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds the high node until the clock falls} 60 360 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 290 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 lab=data_latch_b}
C {devices/lab_pin.sym} 20 350 0 1 {name=l11 lab=data_latch}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M_data_cross_pb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 lab=data_latch}
C {devices/lab_pin.sym} 20 510 0 1 {name=l15 lab=data_latch_b}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=M_data_cross_n l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {regeneration pair, long l against mismatch} 60 680 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 610 0 1 {name=l17 lab=data_latch}
C {devices/lab_pin.sym} -20 640 0 0 {name=l18 lab=data_latch_b}
C {devices/lab_pin.sym} 20 670 0 1 {name=l19 lab=data_mid}
C {devices/lab_pin.sym} 20 640 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M_data_cross_nb l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l21 lab=data_latch_b}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 lab=data_latch}
C {devices/lab_pin.sym} 20 830 0 1 {name=l23 lab=data_mid_b}
C {devices/lab_pin.sym} 20 800 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=M_data_precharge_mid l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {resets the pair drains so no history is kept} 60 1000 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 930 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 960 0 0 {name=l26 lab=clk_d}
C {devices/lab_pin.sym} 20 990 0 1 {name=l27 lab=data_mid}
C {devices/lab_pin.sym} 20 960 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=M_data_precharge_mid_b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l30 lab=clk_d}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l31 lab=data_mid_b}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=M_data_input_p l=0.15u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair area set for 6 mV offset sigma} 60 1320 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l33 lab=data_mid_b}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l34 lab=inp}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l35 lab=data_tail}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=M_data_input_n l=0.15u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l37 lab=data_mid}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l38 lab=inn}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l39 lab=data_tail}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=M_data_tail l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail sized for t_cq at ss} 60 1640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l41 lab=data_tail}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l42 lab=clk_d}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=M_data_zero_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small, keeps the latch node light} 60 1800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l46 lab=data_latch}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l47 lab=data_zero}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=M_data_zero_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l49 lab=data_zero}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l50 lab=data_latch}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=M_data_one_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l54 lab=data_latch_b}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l55 lab=data_one}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2240 0 0 {name=M_data_one_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l57 lab=data_one}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l58 lab=data_latch_b}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 20 2240 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=M_data_out_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the wire, the retimer and the neighbour slice} 60 2440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l62 lab=data_zero}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l63 lab=d}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2560 0 0 {name=M_data_out_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l65 lab=d}
C {devices/lab_pin.sym} -20 2560 0 0 {name=l66 lab=data_zero}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 2560 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2720 0 0 {name=M_data_out_pb l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2690 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} -20 2720 0 0 {name=l70 lab=data_one}
C {devices/lab_pin.sym} 20 2750 0 1 {name=l71 lab=db}
C {devices/lab_pin.sym} 20 2720 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2880 0 0 {name=M_data_out_nb l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2850 0 1 {name=l73 lab=db}
C {devices/lab_pin.sym} -20 2880 0 0 {name=l74 lab=data_one}
C {devices/lab_pin.sym} 20 2910 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 2880 0 1 {name=l76 lab=vss}
T {EDGE SAMPLER} 440 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M_edge_precharge l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch node precharge} 560 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 480 0 0 0 {name=l78 lab=clk_e}
C {devices/lab_pin.sym} 520 30 0 1 {name=l79 lab=edge_latch}
C {devices/lab_pin.sym} 520 0 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 160 0 0 {name=M_edge_precharge_b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 130 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 480 160 0 0 {name=l82 lab=clk_e}
C {devices/lab_pin.sym} 520 190 0 1 {name=l83 lab=edge_latch_b}
C {devices/lab_pin.sym} 520 160 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 320 0 0 {name=M_edge_cross_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds the high node until the clock falls} 560 360 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 290 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 480 320 0 0 {name=l86 lab=edge_latch_b}
C {devices/lab_pin.sym} 520 350 0 1 {name=l87 lab=edge_latch}
C {devices/lab_pin.sym} 520 320 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 480 0 0 {name=M_edge_cross_pb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 450 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 480 480 0 0 {name=l90 lab=edge_latch}
C {devices/lab_pin.sym} 520 510 0 1 {name=l91 lab=edge_latch_b}
C {devices/lab_pin.sym} 520 480 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 640 0 0 {name=M_edge_cross_n l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {regeneration pair, long l against mismatch} 560 680 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 610 0 1 {name=l93 lab=edge_latch}
C {devices/lab_pin.sym} 480 640 0 0 {name=l94 lab=edge_latch_b}
C {devices/lab_pin.sym} 520 670 0 1 {name=l95 lab=edge_mid}
C {devices/lab_pin.sym} 520 640 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=M_edge_cross_nb l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 1 {name=l97 lab=edge_latch_b}
C {devices/lab_pin.sym} 480 800 0 0 {name=l98 lab=edge_latch}
C {devices/lab_pin.sym} 520 830 0 1 {name=l99 lab=edge_mid_b}
C {devices/lab_pin.sym} 520 800 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 960 0 0 {name=M_edge_precharge_mid l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {resets the pair drains so no history is kept} 560 1000 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 930 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 480 960 0 0 {name=l102 lab=clk_e}
C {devices/lab_pin.sym} 520 990 0 1 {name=l103 lab=edge_mid}
C {devices/lab_pin.sym} 520 960 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1120 0 0 {name=M_edge_precharge_mid_b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1090 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 480 1120 0 0 {name=l106 lab=clk_e}
C {devices/lab_pin.sym} 520 1150 0 1 {name=l107 lab=edge_mid_b}
C {devices/lab_pin.sym} 520 1120 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1280 0 0 {name=M_edge_input_p l=0.15u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair area set for 6 mV offset sigma} 560 1320 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 1250 0 1 {name=l109 lab=edge_mid_b}
C {devices/lab_pin.sym} 480 1280 0 0 {name=l110 lab=inp}
C {devices/lab_pin.sym} 520 1310 0 1 {name=l111 lab=edge_tail}
C {devices/lab_pin.sym} 520 1280 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1440 0 0 {name=M_edge_input_n l=0.15u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1410 0 1 {name=l113 lab=edge_mid}
C {devices/lab_pin.sym} 480 1440 0 0 {name=l114 lab=inn}
C {devices/lab_pin.sym} 520 1470 0 1 {name=l115 lab=edge_tail}
C {devices/lab_pin.sym} 520 1440 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1600 0 0 {name=M_edge_tail l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail sized for t_cq at ss} 560 1640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 1570 0 1 {name=l117 lab=edge_tail}
C {devices/lab_pin.sym} 480 1600 0 0 {name=l118 lab=clk_e}
C {devices/lab_pin.sym} 520 1630 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 520 1600 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1760 0 0 {name=M_edge_zero_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small, keeps the latch node light} 560 1800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 1730 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 480 1760 0 0 {name=l122 lab=edge_latch}
C {devices/lab_pin.sym} 520 1790 0 1 {name=l123 lab=edge_zero}
C {devices/lab_pin.sym} 520 1760 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1920 0 0 {name=M_edge_zero_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1890 0 1 {name=l125 lab=edge_zero}
C {devices/lab_pin.sym} 480 1920 0 0 {name=l126 lab=edge_latch}
C {devices/lab_pin.sym} 520 1950 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 520 1920 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2080 0 0 {name=M_edge_one_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2050 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 480 2080 0 0 {name=l130 lab=edge_latch_b}
C {devices/lab_pin.sym} 520 2110 0 1 {name=l131 lab=edge_one}
C {devices/lab_pin.sym} 520 2080 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2240 0 0 {name=M_edge_one_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2210 0 1 {name=l133 lab=edge_one}
C {devices/lab_pin.sym} 480 2240 0 0 {name=l134 lab=edge_latch_b}
C {devices/lab_pin.sym} 520 2270 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 520 2240 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2400 0 0 {name=M_edge_out_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the wire, the retimer and the neighbour slice} 560 2440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 2370 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 480 2400 0 0 {name=l138 lab=edge_zero}
C {devices/lab_pin.sym} 520 2430 0 1 {name=l139 lab=e}
C {devices/lab_pin.sym} 520 2400 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2560 0 0 {name=M_edge_out_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2530 0 1 {name=l141 lab=e}
C {devices/lab_pin.sym} 480 2560 0 0 {name=l142 lab=edge_zero}
C {devices/lab_pin.sym} 520 2590 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 520 2560 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2720 0 0 {name=M_edge_out_pb l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2690 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 480 2720 0 0 {name=l146 lab=edge_one}
C {devices/lab_pin.sym} 520 2750 0 1 {name=l147 lab=eb}
C {devices/lab_pin.sym} 520 2720 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2880 0 0 {name=M_edge_out_nb l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2850 0 1 {name=l149 lab=eb}
C {devices/lab_pin.sym} 480 2880 0 0 {name=l150 lab=edge_one}
C {devices/lab_pin.sym} 520 2910 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 520 2880 0 1 {name=l152 lab=vss}
T {VALID GATING} 940 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M_next_zero_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sized as the sampler first inverters} 1060 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l154 lab=dnx}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l155 lab=next_zero}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=M_next_zero_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l157 lab=next_zero}
C {devices/lab_pin.sym} 980 160 0 0 {name=l158 lab=dnx}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 320 0 0 {name=M_next_one_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 980 320 0 0 {name=l162 lab=dbx}
C {devices/lab_pin.sym} 1020 350 0 1 {name=l163 lab=next_one}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 480 0 0 {name=M_next_one_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l165 lab=next_one}
C {devices/lab_pin.sym} 980 480 0 0 {name=l166 lab=dbx}
C {devices/lab_pin.sym} 1020 510 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 640 0 0 {name=M_data_valid_side_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {high only while the ports differ, so a sampler stuck at balance with both ports low opens no window} 1060 680 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 610 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 980 640 0 0 {name=l170 lab=data_zero}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l171 lab=data_valid_upper}
C {devices/lab_pin.sym} 1020 640 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=M_data_valid_side_pb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 980 800 0 0 {name=l174 lab=data_one}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l175 lab=data_valid_upper}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 960 0 0 {name=M_data_valid_port_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l177 lab=data_valid_upper}
C {devices/lab_pin.sym} 980 960 0 0 {name=l178 lab=d}
C {devices/lab_pin.sym} 1020 990 0 1 {name=l179 lab=data_valid}
C {devices/lab_pin.sym} 1020 960 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1120 0 0 {name=M_data_valid_port_pb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1090 0 1 {name=l181 lab=data_valid_upper}
C {devices/lab_pin.sym} 980 1120 0 0 {name=l182 lab=db}
C {devices/lab_pin.sym} 1020 1150 0 1 {name=l183 lab=data_valid}
C {devices/lab_pin.sym} 1020 1120 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1280 0 0 {name=M_data_valid_port_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1250 0 1 {name=l185 lab=data_valid}
C {devices/lab_pin.sym} 980 1280 0 0 {name=l186 lab=d}
C {devices/lab_pin.sym} 1020 1310 0 1 {name=l187 lab=data_valid_port_stack}
C {devices/lab_pin.sym} 1020 1280 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1440 0 0 {name=M_data_valid_port_nb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1410 0 1 {name=l189 lab=data_valid_port_stack}
C {devices/lab_pin.sym} 980 1440 0 0 {name=l190 lab=db}
C {devices/lab_pin.sym} 1020 1470 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1020 1440 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1600 0 0 {name=M_data_valid_side_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1570 0 1 {name=l193 lab=data_valid}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l194 lab=data_zero}
C {devices/lab_pin.sym} 1020 1630 0 1 {name=l195 lab=data_valid_side_stack}
C {devices/lab_pin.sym} 1020 1600 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1760 0 0 {name=M_data_valid_side_nb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1730 0 1 {name=l197 lab=data_valid_side_stack}
C {devices/lab_pin.sym} 980 1760 0 0 {name=l198 lab=data_one}
C {devices/lab_pin.sym} 1020 1790 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 1020 1760 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1920 0 0 {name=M_edge_valid_side_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small, early and kept light on the decided-side nodes} 1060 1960 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 1890 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 980 1920 0 0 {name=l202 lab=edge_zero}
C {devices/lab_pin.sym} 1020 1950 0 1 {name=l203 lab=edge_valid_upper}
C {devices/lab_pin.sym} 1020 1920 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2080 0 0 {name=M_edge_valid_side_pb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2050 0 1 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 980 2080 0 0 {name=l206 lab=edge_one}
C {devices/lab_pin.sym} 1020 2110 0 1 {name=l207 lab=edge_valid_upper}
C {devices/lab_pin.sym} 1020 2080 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2240 0 0 {name=M_edge_valid_port_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2210 0 1 {name=l209 lab=edge_valid_upper}
C {devices/lab_pin.sym} 980 2240 0 0 {name=l210 lab=e}
C {devices/lab_pin.sym} 1020 2270 0 1 {name=l211 lab=edge_valid}
C {devices/lab_pin.sym} 1020 2240 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2400 0 0 {name=M_edge_valid_port_pb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2370 0 1 {name=l213 lab=edge_valid_upper}
C {devices/lab_pin.sym} 980 2400 0 0 {name=l214 lab=eb}
C {devices/lab_pin.sym} 1020 2430 0 1 {name=l215 lab=edge_valid}
C {devices/lab_pin.sym} 1020 2400 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2560 0 0 {name=M_edge_valid_port_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2530 0 1 {name=l217 lab=edge_valid}
C {devices/lab_pin.sym} 980 2560 0 0 {name=l218 lab=e}
C {devices/lab_pin.sym} 1020 2590 0 1 {name=l219 lab=edge_valid_port_stack}
C {devices/lab_pin.sym} 1020 2560 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2720 0 0 {name=M_edge_valid_port_nb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2690 0 1 {name=l221 lab=edge_valid_port_stack}
C {devices/lab_pin.sym} 980 2720 0 0 {name=l222 lab=eb}
C {devices/lab_pin.sym} 1020 2750 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 1020 2720 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2880 0 0 {name=M_edge_valid_side_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2850 0 1 {name=l225 lab=edge_valid}
C {devices/lab_pin.sym} 980 2880 0 0 {name=l226 lab=edge_zero}
C {devices/lab_pin.sym} 1020 2910 0 1 {name=l227 lab=edge_valid_side_stack}
C {devices/lab_pin.sym} 1020 2880 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3040 0 0 {name=M_edge_valid_side_nb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 3010 0 1 {name=l229 lab=edge_valid_side_stack}
C {devices/lab_pin.sym} 980 3040 0 0 {name=l230 lab=edge_one}
C {devices/lab_pin.sym} 1020 3070 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 1020 3040 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3200 0 0 {name=M_next_valid_side_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {last to arrive, sized for speed} 1060 3240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 3170 0 1 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 980 3200 0 0 {name=l234 lab=next_zero}
C {devices/lab_pin.sym} 1020 3230 0 1 {name=l235 lab=next_valid_upper}
C {devices/lab_pin.sym} 1020 3200 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3360 0 0 {name=M_next_valid_side_pb l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 3330 0 1 {name=l237 lab=vdd}
C {devices/lab_pin.sym} 980 3360 0 0 {name=l238 lab=next_one}
C {devices/lab_pin.sym} 1020 3390 0 1 {name=l239 lab=next_valid_upper}
C {devices/lab_pin.sym} 1020 3360 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3520 0 0 {name=M_next_valid_port_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 3490 0 1 {name=l241 lab=next_valid_upper}
C {devices/lab_pin.sym} 980 3520 0 0 {name=l242 lab=dnx}
C {devices/lab_pin.sym} 1020 3550 0 1 {name=l243 lab=next_valid}
C {devices/lab_pin.sym} 1020 3520 0 1 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3680 0 0 {name=M_next_valid_port_pb l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 3650 0 1 {name=l245 lab=next_valid_upper}
C {devices/lab_pin.sym} 980 3680 0 0 {name=l246 lab=dbx}
C {devices/lab_pin.sym} 1020 3710 0 1 {name=l247 lab=next_valid}
C {devices/lab_pin.sym} 1020 3680 0 1 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3840 0 0 {name=M_next_valid_port_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 3810 0 1 {name=l249 lab=next_valid}
C {devices/lab_pin.sym} 980 3840 0 0 {name=l250 lab=dnx}
C {devices/lab_pin.sym} 1020 3870 0 1 {name=l251 lab=next_valid_port_stack}
C {devices/lab_pin.sym} 1020 3840 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4000 0 0 {name=M_next_valid_port_nb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 3970 0 1 {name=l253 lab=next_valid_port_stack}
C {devices/lab_pin.sym} 980 4000 0 0 {name=l254 lab=dbx}
C {devices/lab_pin.sym} 1020 4030 0 1 {name=l255 lab=vss}
C {devices/lab_pin.sym} 1020 4000 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4160 0 0 {name=M_next_valid_side_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 4130 0 1 {name=l257 lab=next_valid}
C {devices/lab_pin.sym} 980 4160 0 0 {name=l258 lab=next_zero}
C {devices/lab_pin.sym} 1020 4190 0 1 {name=l259 lab=next_valid_side_stack}
C {devices/lab_pin.sym} 1020 4160 0 1 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4320 0 0 {name=M_next_valid_side_nb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 4290 0 1 {name=l261 lab=next_valid_side_stack}
C {devices/lab_pin.sym} 980 4320 0 0 {name=l262 lab=next_one}
C {devices/lab_pin.sym} 1020 4350 0 1 {name=l263 lab=vss}
C {devices/lab_pin.sym} 1020 4320 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 4480 0 0 {name=M_own_valid_pa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 4450 0 1 {name=l265 lab=vdd}
C {devices/lab_pin.sym} 980 4480 0 0 {name=l266 lab=data_valid}
C {devices/lab_pin.sym} 1020 4510 0 1 {name=l267 lab=own_valid_n}
C {devices/lab_pin.sym} 1020 4480 0 1 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 4640 0 0 {name=M_own_valid_pb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 4610 0 1 {name=l269 lab=vdd}
C {devices/lab_pin.sym} 980 4640 0 0 {name=l270 lab=edge_valid}
C {devices/lab_pin.sym} 1020 4670 0 1 {name=l271 lab=own_valid_n}
C {devices/lab_pin.sym} 1020 4640 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4800 0 0 {name=M_own_valid_na l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 4770 0 1 {name=l273 lab=own_valid_n}
C {devices/lab_pin.sym} 980 4800 0 0 {name=l274 lab=data_valid}
C {devices/lab_pin.sym} 1020 4830 0 1 {name=l275 lab=own_valid_stack}
C {devices/lab_pin.sym} 1020 4800 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4960 0 0 {name=M_own_valid_nb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 4930 0 1 {name=l277 lab=own_valid_stack}
C {devices/lab_pin.sym} 980 4960 0 0 {name=l278 lab=edge_valid}
C {devices/lab_pin.sym} 1020 4990 0 1 {name=l279 lab=vss}
C {devices/lab_pin.sym} 1020 4960 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 5120 0 0 {name=M_own_valid_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {data and edge decided} 1060 5160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 5090 0 1 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 980 5120 0 0 {name=l282 lab=own_valid_n}
C {devices/lab_pin.sym} 1020 5150 0 1 {name=l283 lab=own_valid}
C {devices/lab_pin.sym} 1020 5120 0 1 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 5280 0 0 {name=M_own_valid_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 5250 0 1 {name=l285 lab=own_valid}
C {devices/lab_pin.sym} 980 5280 0 0 {name=l286 lab=own_valid_n}
C {devices/lab_pin.sym} 1020 5310 0 1 {name=l287 lab=vss}
C {devices/lab_pin.sym} 1020 5280 0 1 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 5440 0 0 {name=M_clock_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverted data clock for the output gates} 1060 5480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 5410 0 1 {name=l289 lab=vdd}
C {devices/lab_pin.sym} 980 5440 0 0 {name=l290 lab=clk_d}
C {devices/lab_pin.sym} 1020 5470 0 1 {name=l291 lab=clk_d_n}
C {devices/lab_pin.sym} 1020 5440 0 1 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 5600 0 0 {name=M_clock_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 5570 0 1 {name=l293 lab=clk_d_n}
C {devices/lab_pin.sym} 980 5600 0 0 {name=l294 lab=clk_d}
C {devices/lab_pin.sym} 1020 5630 0 1 {name=l295 lab=vss}
C {devices/lab_pin.sym} 1020 5600 0 1 {name=l296 lab=vss}
T {UP LATCH} 1440 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M_up_reset_next l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clears the latch between windows} 1560 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l297 lab=vdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l298 lab=next_valid}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l299 lab=up_hold}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 160 0 0 {name=M_up_reset_own l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l301 lab=vdd}
C {devices/lab_pin.sym} 1480 160 0 0 {name=l302 lab=own_valid}
C {devices/lab_pin.sym} 1520 190 0 1 {name=l303 lab=up_hold}
C {devices/lab_pin.sym} 1520 160 0 1 {name=l304 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 320 0 0 {name=M_up_keeper l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper against charge sharing} 1560 360 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l305 lab=vdd}
C {devices/lab_pin.sym} 1480 320 0 0 {name=l306 lab=up}
C {devices/lab_pin.sym} 1520 350 0 1 {name=l307 lab=up_hold}
C {devices/lab_pin.sym} 1520 320 0 1 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 480 0 0 {name=M_up_next_valid l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latest valid, placed next to the output} 1560 520 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l309 lab=up_hold}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l310 lab=next_valid}
C {devices/lab_pin.sym} 1520 510 0 1 {name=l311 lab=up_top}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 640 0 0 {name=M_up_edge_one l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one decided side from each sampler} 1560 680 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1520 610 0 1 {name=l313 lab=up_top}
C {devices/lab_pin.sym} 1480 640 0 0 {name=l314 lab=edge_one}
C {devices/lab_pin.sym} 1520 670 0 1 {name=l315 lab=up_rise_a}
C {devices/lab_pin.sym} 1520 640 0 1 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=M_up_data_zero l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l317 lab=up_rise_a}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l318 lab=data_zero}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l319 lab=up_rise_b}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 960 0 0 {name=M_up_next_one l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l321 lab=up_rise_b}
C {devices/lab_pin.sym} 1480 960 0 0 {name=l322 lab=next_one}
C {devices/lab_pin.sym} 1520 990 0 1 {name=l323 lab=up_foot}
C {devices/lab_pin.sym} 1520 960 0 1 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1120 0 0 {name=M_up_edge_zero l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1090 0 1 {name=l325 lab=up_top}
C {devices/lab_pin.sym} 1480 1120 0 0 {name=l326 lab=edge_zero}
C {devices/lab_pin.sym} 1520 1150 0 1 {name=l327 lab=up_fall_a}
C {devices/lab_pin.sym} 1520 1120 0 1 {name=l328 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1280 0 0 {name=M_up_data_one l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1250 0 1 {name=l329 lab=up_fall_a}
C {devices/lab_pin.sym} 1480 1280 0 0 {name=l330 lab=data_one}
C {devices/lab_pin.sym} 1520 1310 0 1 {name=l331 lab=up_fall_b}
C {devices/lab_pin.sym} 1520 1280 0 1 {name=l332 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1440 0 0 {name=M_up_next_zero l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1410 0 1 {name=l333 lab=up_fall_b}
C {devices/lab_pin.sym} 1480 1440 0 0 {name=l334 lab=next_zero}
C {devices/lab_pin.sym} 1520 1470 0 1 {name=l335 lab=up_foot}
C {devices/lab_pin.sym} 1520 1440 0 1 {name=l336 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1600 0 0 {name=M_up_own_valid l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1570 0 1 {name=l337 lab=up_foot}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l338 lab=own_valid}
C {devices/lab_pin.sym} 1520 1630 0 1 {name=l339 lab=vss}
C {devices/lab_pin.sym} 1520 1600 0 1 {name=l340 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1760 0 0 {name=M_up_nor_pa l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {data clock ends the pulse ahead of the precharge} 1560 1800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1520 1730 0 1 {name=l341 lab=vdd}
C {devices/lab_pin.sym} 1480 1760 0 0 {name=l342 lab=clk_d_n}
C {devices/lab_pin.sym} 1520 1790 0 1 {name=l343 lab=up_nor_stack}
C {devices/lab_pin.sym} 1520 1760 0 1 {name=l344 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1920 0 0 {name=M_up_nor_pb l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1890 0 1 {name=l345 lab=up_nor_stack}
C {devices/lab_pin.sym} 1480 1920 0 0 {name=l346 lab=up_hold}
C {devices/lab_pin.sym} 1520 1950 0 1 {name=l347 lab=up}
C {devices/lab_pin.sym} 1520 1920 0 1 {name=l348 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2080 0 0 {name=M_up_nor_na l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2050 0 1 {name=l349 lab=up}
C {devices/lab_pin.sym} 1480 2080 0 0 {name=l350 lab=up_hold}
C {devices/lab_pin.sym} 1520 2110 0 1 {name=l351 lab=vss}
C {devices/lab_pin.sym} 1520 2080 0 1 {name=l352 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2240 0 0 {name=M_up_nor_nb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2210 0 1 {name=l353 lab=up}
C {devices/lab_pin.sym} 1480 2240 0 0 {name=l354 lab=clk_d_n}
C {devices/lab_pin.sym} 1520 2270 0 1 {name=l355 lab=vss}
C {devices/lab_pin.sym} 1520 2240 0 1 {name=l356 lab=vss}
T {DN LATCH} 1940 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M_dn_reset_next l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clears the latch between windows} 2060 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l357 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l358 lab=next_valid}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l359 lab=dn_hold}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l360 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 160 0 0 {name=M_dn_reset_own l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l361 lab=vdd}
C {devices/lab_pin.sym} 1980 160 0 0 {name=l362 lab=own_valid}
C {devices/lab_pin.sym} 2020 190 0 1 {name=l363 lab=dn_hold}
C {devices/lab_pin.sym} 2020 160 0 1 {name=l364 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 320 0 0 {name=M_dn_keeper l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper against charge sharing} 2060 360 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 290 0 1 {name=l365 lab=vdd}
C {devices/lab_pin.sym} 1980 320 0 0 {name=l366 lab=dn}
C {devices/lab_pin.sym} 2020 350 0 1 {name=l367 lab=dn_hold}
C {devices/lab_pin.sym} 2020 320 0 1 {name=l368 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 480 0 0 {name=M_dn_next_valid l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latest valid, placed next to the output} 2060 520 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 450 0 1 {name=l369 lab=dn_hold}
C {devices/lab_pin.sym} 1980 480 0 0 {name=l370 lab=next_valid}
C {devices/lab_pin.sym} 2020 510 0 1 {name=l371 lab=dn_top}
C {devices/lab_pin.sym} 2020 480 0 1 {name=l372 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 640 0 0 {name=M_dn_edge_zero l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one decided side from each sampler} 2060 680 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 610 0 1 {name=l373 lab=dn_top}
C {devices/lab_pin.sym} 1980 640 0 0 {name=l374 lab=edge_zero}
C {devices/lab_pin.sym} 2020 670 0 1 {name=l375 lab=dn_rise_a}
C {devices/lab_pin.sym} 2020 640 0 1 {name=l376 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=M_dn_data_zero l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l377 lab=dn_rise_a}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l378 lab=data_zero}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l379 lab=dn_rise_b}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l380 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 960 0 0 {name=M_dn_next_one l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l381 lab=dn_rise_b}
C {devices/lab_pin.sym} 1980 960 0 0 {name=l382 lab=next_one}
C {devices/lab_pin.sym} 2020 990 0 1 {name=l383 lab=dn_foot}
C {devices/lab_pin.sym} 2020 960 0 1 {name=l384 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1120 0 0 {name=M_dn_edge_one l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1090 0 1 {name=l385 lab=dn_top}
C {devices/lab_pin.sym} 1980 1120 0 0 {name=l386 lab=edge_one}
C {devices/lab_pin.sym} 2020 1150 0 1 {name=l387 lab=dn_fall_a}
C {devices/lab_pin.sym} 2020 1120 0 1 {name=l388 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1280 0 0 {name=M_dn_data_one l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1250 0 1 {name=l389 lab=dn_fall_a}
C {devices/lab_pin.sym} 1980 1280 0 0 {name=l390 lab=data_one}
C {devices/lab_pin.sym} 2020 1310 0 1 {name=l391 lab=dn_fall_b}
C {devices/lab_pin.sym} 2020 1280 0 1 {name=l392 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1440 0 0 {name=M_dn_next_zero l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1410 0 1 {name=l393 lab=dn_fall_b}
C {devices/lab_pin.sym} 1980 1440 0 0 {name=l394 lab=next_zero}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l395 lab=dn_foot}
C {devices/lab_pin.sym} 2020 1440 0 1 {name=l396 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1600 0 0 {name=M_dn_own_valid l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1570 0 1 {name=l397 lab=dn_foot}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l398 lab=own_valid}
C {devices/lab_pin.sym} 2020 1630 0 1 {name=l399 lab=vss}
C {devices/lab_pin.sym} 2020 1600 0 1 {name=l400 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1760 0 0 {name=M_dn_nor_pa l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {data clock ends the pulse ahead of the precharge} 2060 1800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 1730 0 1 {name=l401 lab=vdd}
C {devices/lab_pin.sym} 1980 1760 0 0 {name=l402 lab=clk_d_n}
C {devices/lab_pin.sym} 2020 1790 0 1 {name=l403 lab=dn_nor_stack}
C {devices/lab_pin.sym} 2020 1760 0 1 {name=l404 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1920 0 0 {name=M_dn_nor_pb l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1890 0 1 {name=l405 lab=dn_nor_stack}
C {devices/lab_pin.sym} 1980 1920 0 0 {name=l406 lab=dn_hold}
C {devices/lab_pin.sym} 2020 1950 0 1 {name=l407 lab=dn}
C {devices/lab_pin.sym} 2020 1920 0 1 {name=l408 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2080 0 0 {name=M_dn_nor_na l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2050 0 1 {name=l409 lab=dn}
C {devices/lab_pin.sym} 1980 2080 0 0 {name=l410 lab=dn_hold}
C {devices/lab_pin.sym} 2020 2110 0 1 {name=l411 lab=vss}
C {devices/lab_pin.sym} 2020 2080 0 1 {name=l412 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2240 0 0 {name=M_dn_nor_nb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2210 0 1 {name=l413 lab=dn}
C {devices/lab_pin.sym} 1980 2240 0 0 {name=l414 lab=clk_d_n}
C {devices/lab_pin.sym} 2020 2270 0 1 {name=l415 lab=vss}
C {devices/lab_pin.sym} 2020 2240 0 1 {name=l416 lab=vss}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=clk_d}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=clk_e}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=dnx}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=dbx}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=d}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=db}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=e}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=eb}
C {devices/opin.sym} -400 400 0 0 {name=p11 lab=up}
C {devices/opin.sym} -400 440 0 0 {name=p12 lab=dn}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -400 520 0 0 {name=p14 lab=vss}
