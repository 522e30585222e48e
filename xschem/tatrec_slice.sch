v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1000 -60 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -1000 -20 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -1000 20 0 0 {name=p3 lab=clk_d}
C {devices/ipin.sym} -1000 1520 0 0 {name=p4 lab=clk_e}
C {devices/ipin.sym} -1000 720 0 0 {name=p5 lab=dnx}
C {devices/ipin.sym} -1000 760 0 0 {name=p6 lab=dbx}
C {devices/opin.sym} 6800 600 0 0 {name=p7 lab=d}
C {devices/opin.sym} 6800 640 0 0 {name=p8 lab=db}
C {devices/opin.sym} 6800 680 0 0 {name=p9 lab=e}
C {devices/opin.sym} 6800 720 0 0 {name=p10 lab=eb}
C {devices/opin.sym} 6800 -360 0 0 {name=p11 lab=up}
C {devices/opin.sym} 6800 1240 0 0 {name=p12 lab=dn}
C {devices/ipin.sym} -1500 -380 0 0 {name=p13 lab=data_cap0}
C {devices/ipin.sym} -1500 -340 0 0 {name=p14 lab=data_cap1}
C {devices/ipin.sym} -1500 -300 0 0 {name=p15 lab=data_cap2}
C {devices/ipin.sym} -1500 -260 0 0 {name=p16 lab=data_cap3}
C {devices/ipin.sym} -1500 -220 0 0 {name=p17 lab=data_cap4}
C {devices/ipin.sym} -1500 -180 0 0 {name=p18 lab=data_cap5}
C {devices/ipin.sym} -1500 -100 0 0 {name=p19 lab=data_cap0_b}
C {devices/ipin.sym} -1500 -60 0 0 {name=p20 lab=data_cap1_b}
C {devices/ipin.sym} -1500 -20 0 0 {name=p21 lab=data_cap2_b}
C {devices/ipin.sym} -1500 20 0 0 {name=p22 lab=data_cap3_b}
C {devices/ipin.sym} -1500 60 0 0 {name=p23 lab=data_cap4_b}
C {devices/ipin.sym} -1500 100 0 0 {name=p24 lab=data_cap5_b}
C {devices/ipin.sym} -1500 1120 0 0 {name=p25 lab=edge_cap0}
C {devices/ipin.sym} -1500 1160 0 0 {name=p26 lab=edge_cap1}
C {devices/ipin.sym} -1500 1200 0 0 {name=p27 lab=edge_cap2}
C {devices/ipin.sym} -1500 1240 0 0 {name=p28 lab=edge_cap3}
C {devices/ipin.sym} -1500 1280 0 0 {name=p29 lab=edge_cap4}
C {devices/ipin.sym} -1500 1320 0 0 {name=p30 lab=edge_cap5}
C {devices/ipin.sym} -1500 1400 0 0 {name=p31 lab=edge_cap0_b}
C {devices/ipin.sym} -1500 1440 0 0 {name=p32 lab=edge_cap1_b}
C {devices/ipin.sym} -1500 1480 0 0 {name=p33 lab=edge_cap2_b}
C {devices/ipin.sym} -1500 1520 0 0 {name=p34 lab=edge_cap3_b}
C {devices/ipin.sym} -1500 1560 0 0 {name=p35 lab=edge_cap4_b}
C {devices/ipin.sym} -1500 1600 0 0 {name=p36 lab=edge_cap5_b}
C {devices/iopin.sym} -1000 -460 0 1 {name=p37 lab=vdd}
C {devices/iopin.sym} -1000 2060 0 1 {name=p38 lab=vss}
T {TRIM LINES} -1500 -760 0 0 0.3 0.3 {}
T {Decoded from sign and magnitude outside
the slice. A positive code lowers the
lines on mid, which then falls later,
and the threshold moves down. A negative
code lowers the lines on mid_b. Code 0
leaves every line high.} -1500 -720 0 0 0.2 0.2 {}
T {DATA SAMPLER} -400 -760 0 0 0.3 0.3 {}
T {The core is drawn once as tatrec_slice_sampler. The PMOS cross pair,
the keepers and the tail differ between the two samplers, so they are
drawn here.} -450 640 0 0 0.2 0.2 {}
T {EDGE SAMPLER} -400 940 0 0 0.3 0.3 {}
T {NEIGHBOUR DECISION} 1600 -760 0 0 0.3 0.3 {}
T {VALID GATES} 2800 -760 0 0 0.3 0.3 {}
T {DATA VOTES} 3800 -760 0 0 0.3 0.3 {}
T {UP LATCH} 5100 -760 0 0 0.3 0.3 {}
T {DN LATCH} 5100 840 0 0 0.3 0.3 {}
C {tatrec_slice_sampler.sym} 0 0 0 0 {name=xdata}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -380 0 0 {name=M_data_cross_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M_data_cross_p and M_data_cross_pb are doubled with the core against
the offset at ff_hot.} -450 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -380 0 1 {name=M_data_cross_pb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 220 0 0 {name=M_data_tail l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M_data_tail is sized for t_cq at ss.} -450 740 0 0 0.2 0.2 {}
C {tatrec_slice_trim.sym} -160 360 0 0 {name=xdata_trim_b}
C {tatrec_slice_trim.sym} 160 360 0 1 {name=xdata_trim}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -280 0 0 {name=M_data_zero_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Strong pull-up, because the neighbour
slice waits for these ports.} 1160 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -120 0 0 {name=M_data_zero_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 120 0 0 {name=M_data_one_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 280 0 0 {name=M_data_one_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -280 0 0 {name=M_data_out_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Only the falling port is timed, so the
NMOS is the wider device.} 1160 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -120 0 0 {name=M_data_out_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 120 0 0 {name=M_data_out_pb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 280 0 0 {name=M_data_out_nb l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {tatrec_slice_sampler.sym} 0 1500 0 0 {name=xedge}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1120 0 0 {name=M_edge_cross_p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M_edge_cross_p and M_edge_cross_pb are lighter than the doubled pair,
because the keepers hold the high node.} -450 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 1120 0 1 {name=M_edge_cross_pb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1120 0 1 {name=M_edge_keep l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Each keeper drops out as its own side inverter switches, a second loop
that speeds regeneration.} -450 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 1120 0 0 {name=M_edge_keep_b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 1720 0 0 {name=M_edge_tail l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M_edge_tail is 16u rather than 12u. It takes back what the trim units
add to the pair drains before the edge decides.} -450 2240 0 0 0.2 0.2 {}
C {tatrec_slice_trim.sym} -160 1860 0 0 {name=xedge_trim_b}
C {tatrec_slice_trim.sym} 160 1860 0 1 {name=xedge_trim}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1220 0 0 {name=M_edge_zero_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Balanced, so both ports stay high while
a near-zero sample resolves.} 1160 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1380 0 0 {name=M_edge_zero_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1620 0 0 {name=M_edge_one_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1780 0 0 {name=M_edge_one_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1220 0 0 {name=M_edge_out_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Only the falling port is timed, so the
NMOS is the wider device.} 1160 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1380 0 0 {name=M_edge_out_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1620 0 0 {name=M_edge_out_pb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1780 0 0 {name=M_edge_out_nb l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -440 0 0 {name=M_next_zero_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {next_zero and next_one turn the neighbour's ports into
decided sides, as the side inverters of the samplers do.} 1600 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -280 0 0 {name=M_next_zero_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -440 0 0 {name=M_next_one_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 -280 0 0 {name=M_next_one_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 320 0 0 {name=M_data_valid_side_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {High only while the ports differ, light
on the decided-side nodes.} 2420 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 320 0 0 {name=M_data_valid_side_pb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 480 0 0 {name=M_data_valid_port_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 480 0 0 {name=M_data_valid_port_pb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 640 0 0 {name=M_data_valid_port_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 800 0 0 {name=M_data_valid_port_nb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 640 0 0 {name=M_data_valid_side_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 800 0 0 {name=M_data_valid_side_nb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1200 0 0 {name=M_edge_valid_side_p l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Wide port devices, because a late edge
decision sets the vote delay. Widened
further for the drawn wiring.} 2420 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 1200 0 0 {name=M_edge_valid_side_pb l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1360 0 0 {name=M_edge_valid_port_p l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 1360 0 0 {name=M_edge_valid_port_pb l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1520 0 0 {name=M_edge_valid_port_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1680 0 0 {name=M_edge_valid_port_nb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 1520 0 0 {name=M_edge_valid_side_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 1680 0 0 {name=M_edge_valid_side_nb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 120 0 0 {name=M_next_low_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {next_low and next_low_b have a high threshold and a light
load, so they close the valid gate before its port devices
open.} 1600 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 280 0 0 {name=M_next_low_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 120 0 0 {name=M_next_low_b_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 280 0 0 {name=M_next_low_b_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -560 0 0 {name=M_next_valid_side_p l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Last to arrive. The side devices must
stay narrower than the port devices, or
the gate pulses while the ports of a
held neighbour fall.} 2420 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 -560 0 0 {name=M_next_valid_side_pb l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -400 0 0 {name=M_next_valid_port_p l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 -400 0 0 {name=M_next_valid_port_pb l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -240 0 0 {name=M_next_valid_port_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -80 0 0 {name=M_next_valid_port_nb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 -240 0 0 {name=M_next_valid_side_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 -80 0 0 {name=M_next_valid_side_nb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -520 0 0 {name=M_data_zero_valid_pa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4180 -520 0 0 {name=M_data_zero_valid_pb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -360 0 0 {name=M_data_zero_valid_na l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -200 0 0 {name=M_data_zero_valid_nb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4460 -520 0 0 {name=M_data_zero_valid_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Drives the vote stacks across the
drawn slice.} 4780 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 -200 0 0 {name=M_data_zero_valid_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 80 0 0 {name=M_data_one_valid_pa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4180 80 0 0 {name=M_data_one_valid_pb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 240 0 0 {name=M_data_one_valid_na l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 400 0 0 {name=M_data_one_valid_nb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4460 80 0 0 {name=M_data_one_valid_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 400 0 0 {name=M_data_one_valid_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4460 760 0 0 {name=M_clock_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Inverted data clock for the output
gates.} 4780 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 920 0 0 {name=M_clock_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -600 0 0 {name=M_up_reset_next l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M_up_reset_next and M_up_reset_edge clear
the latch between windows. M_up_keeper is a
weak keeper against charge sharing.} 5640 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5480 -600 0 0 {name=M_up_reset_edge l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5760 -600 0 0 {name=M_up_keeper l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 -440 0 0 {name=M_up_next_valid l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {The two late valids sit next to the hold
node. 4u for its drawn wiring.} 5640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 -280 0 0 {name=M_up_edge_valid l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 -120 0 0 {name=M_up_next_one l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Each branch takes the neighbour's decided
side first, then the slice's own decisions.} 5640 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 40 0 0 {name=M_up_edge_one l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 200 0 0 {name=M_up_data_zero_valid l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5480 -120 0 0 {name=M_up_next_zero l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5480 40 0 0 {name=M_up_edge_zero l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5480 200 0 0 {name=M_up_data_one_valid l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6080 -600 0 0 {name=M_up_nor_pa l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {The data clock ends the pulse
ahead of the precharge. 6u drives
the pump and the drawn output
wire.} 6240 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6080 -440 0 0 {name=M_up_nor_pb l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6080 -280 0 0 {name=M_up_nor_na l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6360 -280 0 0 {name=M_up_nor_nb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 1000 0 0 {name=M_dn_reset_next l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Sized as the UP latch.} 5640 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5480 1000 0 0 {name=M_dn_reset_edge l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5760 1000 0 0 {name=M_dn_keeper l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 1160 0 0 {name=M_dn_next_valid l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 1320 0 0 {name=M_dn_edge_valid l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 1480 0 0 {name=M_dn_next_one l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 1640 0 0 {name=M_dn_edge_zero l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 1800 0 0 {name=M_dn_data_zero_valid l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5480 1480 0 0 {name=M_dn_next_zero l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5480 1640 0 0 {name=M_dn_edge_one l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5480 1800 0 0 {name=M_dn_data_one_valid l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6080 1000 0 0 {name=M_dn_nor_pa l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {The data clock ends the pulse
ahead of the precharge. 6u drives
the pump and the drawn output
wire.} 6240 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6080 1160 0 0 {name=M_dn_nor_pb l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6080 1320 0 0 {name=M_dn_nor_na l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6360 1320 0 0 {name=M_dn_nor_nb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -100 -380 -60 -380 {lab=data_latch}
N -60 -380 60 -300 {lab=data_latch}
N 60 -300 140 -300 {lab=data_latch}
N 100 -380 60 -380 {lab=data_latch_b}
N 60 -380 -60 -300 {lab=data_latch_b}
N -60 -300 -140 -300 {lab=data_latch_b}
N -140 -410 -140 -460 {lab=vdd}
N 140 -410 140 -460 {lab=vdd}
N -140 -350 -140 -300 {lab=data_latch_b}
N -140 -300 -140 -160 {lab=data_latch_b}
N -140 -160 -140 -120 {lab=data_latch_b}
N 140 -350 140 -300 {lab=data_latch}
N 140 -300 140 -200 {lab=data_latch}
N 140 -200 140 -120 {lab=data_latch}
N 0 190 0 120 {lab=data_tail}
N -160 120 -160.0 230.0 {lab=data_mid_b}
N 160 120 160.0 230.0 {lab=data_mid}
N -160.0 490.0 -160 560 {lab=vss}
N 160.0 490.0 160 560 {lab=vss}
N 0 250 0 560 {lab=vss}
N 540 -280 540 -200 {lab=data_latch}
N 540 -200 540 -120 {lab=data_latch}
N 580 -250 580 -200 {lab=data_zero}
N 580 -200 580 -150 {lab=data_zero}
N 580 -310 580 -460 {lab=vdd}
N 580 -90 580 -40 {lab=vss}
N 860 -280 860 -200 {lab=data_zero}
N 860 -200 860 -120 {lab=data_zero}
N 900 -250 900 -200 {lab=d}
N 900 -200 900 -150 {lab=d}
N 900 -310 900 -460 {lab=vdd}
N 900 -90 900 -40 {lab=vss}
N 140 -200 540 -200 {lab=data_latch}
N 580 -200 860 -200 {lab=data_zero}
N 900 -200 1060 -200 {lab=d}
N 580 -40 900 -40 {lab=vss}
N 540 120 540 200 {lab=data_latch_b}
N 540 200 540 280 {lab=data_latch_b}
N 580 150 580 200 {lab=data_one}
N 580 200 580 250 {lab=data_one}
N 580 90 580 40 {lab=vdd}
N 580 310 580 560 {lab=vss}
N 860 120 860 200 {lab=data_one}
N 860 200 860 280 {lab=data_one}
N 900 150 900 200 {lab=db}
N 900 200 900 250 {lab=db}
N 900 90 900 40 {lab=vdd}
N 900 310 900 560 {lab=vss}
N -140 -160 460 -160 {lab=data_latch_b}
N 460 -160 460 200 {lab=data_latch_b}
N 460 200 540 200 {lab=data_latch_b}
N 580 200 860 200 {lab=data_one}
N 900 200 1060 200 {lab=db}
N 580 40 900 40 {lab=vdd}
N -1000 -460 -640 -460 {lab=vdd}
N -640 -460 -140 -460 {lab=vdd}
N -140 -460 140 -460 {lab=vdd}
N 140 -460 580 -460 {lab=vdd}
N 580 -460 900 -460 {lab=vdd}
N -160 560 0 560 {lab=vss}
N 0 560 160 560 {lab=vss}
N 160 560 580 560 {lab=vss}
N 580 560 900 560 {lab=vss}
N -1000 -60 -600 -60 {lab=inp}
N -600 -60 -220.0 -60.0 {lab=inp}
N -1000 -20 -520 -20 {lab=inn}
N -520 -20 -220.0 -20.0 {lab=inn}
N -1000 20 -220.0 20.0 {lab=clk_d}
N -100 1120 -60 1120 {lab=edge_latch}
N -60 1120 60 1200 {lab=edge_latch}
N 60 1200 140 1200 {lab=edge_latch}
N 100 1120 60 1120 {lab=edge_latch_b}
N 60 1120 -60 1200 {lab=edge_latch_b}
N -60 1200 -140 1200 {lab=edge_latch_b}
N -140 1090 -140 1040 {lab=vdd}
N 140 1090 140 1040 {lab=vdd}
N -340 1150 -340 1260 {lab=edge_latch_b}
N -340 1260 -140 1260 {lab=edge_latch_b}
N 340 1150 340 1260 {lab=edge_latch}
N 340 1260 140 1260 {lab=edge_latch}
N -340 1090 -340 1040 {lab=vdd}
N 340 1090 340 1040 {lab=vdd}
N -140 1150 -140 1200 {lab=edge_latch_b}
N -140 1200 -140 1260 {lab=edge_latch_b}
N -140 1260 -140 1340 {lab=edge_latch_b}
N -140 1340 -140 1380 {lab=edge_latch_b}
N 140 1150 140 1200 {lab=edge_latch}
N 140 1200 140 1260 {lab=edge_latch}
N 140 1260 140 1300 {lab=edge_latch}
N 140 1300 140 1380 {lab=edge_latch}
N 0 1690 0 1620 {lab=edge_tail}
N -160 1620 -160.0 1730.0 {lab=edge_mid_b}
N 160 1620 160.0 1730.0 {lab=edge_mid}
N -160.0 1990.0 -160 2060 {lab=vss}
N 160.0 1990.0 160 2060 {lab=vss}
N 0 1750 0 2060 {lab=vss}
N 540 1220 540 1300 {lab=edge_latch}
N 540 1300 540 1380 {lab=edge_latch}
N 580 1250 580 1300 {lab=edge_zero}
N 580 1300 580 1350 {lab=edge_zero}
N 580 1190 580 1040 {lab=vdd}
N 580 1410 580 1460 {lab=vss}
N 860 1220 860 1300 {lab=edge_zero}
N 860 1300 860 1380 {lab=edge_zero}
N 900 1250 900 1300 {lab=e}
N 900 1300 900 1350 {lab=e}
N 900 1190 900 1040 {lab=vdd}
N 900 1410 900 1460 {lab=vss}
N 140 1300 540 1300 {lab=edge_latch}
N 580 1300 860 1300 {lab=edge_zero}
N 900 1300 1060 1300 {lab=e}
N 580 1460 900 1460 {lab=vss}
N 540 1620 540 1700 {lab=edge_latch_b}
N 540 1700 540 1780 {lab=edge_latch_b}
N 580 1650 580 1700 {lab=edge_one}
N 580 1700 580 1750 {lab=edge_one}
N 580 1590 580 1540 {lab=vdd}
N 580 1810 580 2060 {lab=vss}
N 860 1620 860 1700 {lab=edge_one}
N 860 1700 860 1780 {lab=edge_one}
N 900 1650 900 1700 {lab=eb}
N 900 1700 900 1750 {lab=eb}
N 900 1590 900 1540 {lab=vdd}
N 900 1810 900 2060 {lab=vss}
N -140 1340 460 1340 {lab=edge_latch_b}
N 460 1340 460 1700 {lab=edge_latch_b}
N 460 1700 540 1700 {lab=edge_latch_b}
N 580 1700 860 1700 {lab=edge_one}
N 900 1700 1060 1700 {lab=eb}
N 580 1540 900 1540 {lab=vdd}
N -340 1040 -140 1040 {lab=vdd}
N -140 1040 140 1040 {lab=vdd}
N 140 1040 340 1040 {lab=vdd}
N 340 1040 580 1040 {lab=vdd}
N 580 1040 900 1040 {lab=vdd}
N -1000 2060 -640 2060 {lab=vss}
N -640 2060 -160 2060 {lab=vss}
N -160 2060 0 2060 {lab=vss}
N 0 2060 160 2060 {lab=vss}
N 160 2060 580 2060 {lab=vss}
N 580 2060 900 2060 {lab=vss}
N -600 -60 -600 1440 {lab=inp}
N -600 1440 -220.0 1440.0 {lab=inp}
N -520 -20 -520 1480 {lab=inn}
N -520 1480 -220.0 1480.0 {lab=inn}
N -1000 1520 -220.0 1520.0 {lab=clk_e}
N 1680 -440 1680 -360 {lab=dnx}
N 1680 -360 1680 -280 {lab=dnx}
N 1720 -410 1720 -360 {lab=next_zero}
N 1720 -360 1720 -310 {lab=next_zero}
N 1620 -360 1680 -360 {lab=dnx}
N 1720 -470 1720 -520 {lab=vdd}
N 1720 -250 1720 -200 {lab=vss}
N 1660 -520 1720 -520 {lab=vdd}
N 1660 -200 1720 -200 {lab=vss}
N 1720 -360 1840 -360 {lab=next_zero}
N 2120 -440 2120 -360 {lab=dbx}
N 2120 -360 2120 -280 {lab=dbx}
N 2160 -410 2160 -360 {lab=next_one}
N 2160 -360 2160 -310 {lab=next_one}
N 2060 -360 2120 -360 {lab=dbx}
N 2160 -470 2160 -520 {lab=vdd}
N 2160 -250 2160 -200 {lab=vss}
N 2100 -520 2160 -520 {lab=vdd}
N 2100 -200 2160 -200 {lab=vss}
N 2160 -360 2280 -360 {lab=next_one}
N 1680 120 1680 200 {lab=dnx}
N 1680 200 1680 280 {lab=dnx}
N 1720 150 1720 200 {lab=next_low}
N 1720 200 1720 250 {lab=next_low}
N 1620 200 1680 200 {lab=dnx}
N 1720 90 1720 40 {lab=vdd}
N 1720 310 1720 360 {lab=vss}
N 1660 40 1720 40 {lab=vdd}
N 1660 360 1720 360 {lab=vss}
N 1720 200 1840 200 {lab=next_low}
N 2120 120 2120 200 {lab=dbx}
N 2120 200 2120 280 {lab=dbx}
N 2160 150 2160 200 {lab=next_low_b}
N 2160 200 2160 250 {lab=next_low_b}
N 2060 200 2120 200 {lab=dbx}
N 2160 90 2160 40 {lab=vdd}
N 2160 310 2160 360 {lab=vss}
N 2100 40 2160 40 {lab=vdd}
N 2100 360 2160 360 {lab=vss}
N 2160 200 2280 200 {lab=next_low_b}
N 2920 -640 3200 -640 {lab=vdd}
N 2920 -590 2920 -640 {lab=vdd}
N 3200 -590 3200 -640 {lab=vdd}
N 2920 -530 2920 -480 {lab=next_valid_upper}
N 2920 -480 2920 -430 {lab=next_valid_upper}
N 3200 -530 3200 -480 {lab=next_valid_upper}
N 3200 -480 3200 -430 {lab=next_valid_upper}
N 2920 -480 3200 -480 {lab=next_valid_upper}
N 2920 -370 2920 -320 {lab=next_valid}
N 2920 -320 2920 -270 {lab=next_valid}
N 3200 -370 3200 -320 {lab=next_valid}
N 3200 -320 3200 -270 {lab=next_valid}
N 2920 -320 3200 -320 {lab=next_valid}
N 3200 -320 3360 -320 {lab=next_valid}
N 2920 -210 2920 -110 {lab=next_valid_port_stack}
N 3200 -210 3200 -110 {lab=next_valid_side_stack}
N 2920 0 3200 0 {lab=vss}
N 2920 -50 2920 0 {lab=vss}
N 3200 -50 3200 0 {lab=vss}
N 2920 240 3200 240 {lab=vdd}
N 2920 290 2920 240 {lab=vdd}
N 3200 290 3200 240 {lab=vdd}
N 2920 350 2920 400 {lab=data_valid_upper}
N 2920 400 2920 450 {lab=data_valid_upper}
N 3200 350 3200 400 {lab=data_valid_upper}
N 3200 400 3200 450 {lab=data_valid_upper}
N 2920 400 3200 400 {lab=data_valid_upper}
N 2920 510 2920 560 {lab=data_valid}
N 2920 560 2920 610 {lab=data_valid}
N 3200 510 3200 560 {lab=data_valid}
N 3200 560 3200 610 {lab=data_valid}
N 2920 560 3200 560 {lab=data_valid}
N 3200 560 3360 560 {lab=data_valid}
N 2920 670 2920 770 {lab=data_valid_port_stack}
N 3200 670 3200 770 {lab=data_valid_side_stack}
N 2920 880 3200 880 {lab=vss}
N 2920 830 2920 880 {lab=vss}
N 3200 830 3200 880 {lab=vss}
N 2920 1120 3200 1120 {lab=vdd}
N 2920 1170 2920 1120 {lab=vdd}
N 3200 1170 3200 1120 {lab=vdd}
N 2920 1230 2920 1280 {lab=edge_valid_upper}
N 2920 1280 2920 1330 {lab=edge_valid_upper}
N 3200 1230 3200 1280 {lab=edge_valid_upper}
N 3200 1280 3200 1330 {lab=edge_valid_upper}
N 2920 1280 3200 1280 {lab=edge_valid_upper}
N 2920 1390 2920 1440 {lab=edge_valid}
N 2920 1440 2920 1490 {lab=edge_valid}
N 3200 1390 3200 1440 {lab=edge_valid}
N 3200 1440 3200 1490 {lab=edge_valid}
N 2920 1440 3200 1440 {lab=edge_valid}
N 3200 1440 3360 1440 {lab=edge_valid}
N 2920 1550 2920 1650 {lab=edge_valid_port_stack}
N 3200 1550 3200 1650 {lab=edge_valid_side_stack}
N 2920 1760 3200 1760 {lab=vss}
N 2920 1710 2920 1760 {lab=vss}
N 3200 1710 3200 1760 {lab=vss}
N 3920 -600 4200 -600 {lab=vdd}
N 4200 -600 4480 -600 {lab=vdd}
N 3920 -120 4480 -120 {lab=vss}
N 3920 -550 3920 -600 {lab=vdd}
N 4200 -550 4200 -600 {lab=vdd}
N 4480 -550 4480 -600 {lab=vdd}
N 3920 -170 3920 -120 {lab=vss}
N 4480 -170 4480 -120 {lab=vss}
N 3920 -490 3920 -440 {lab=data_zero_valid_n}
N 3920 -440 3920 -390 {lab=data_zero_valid_n}
N 4200 -490 4200 -440 {lab=data_zero_valid_n}
N 3920 -440 4200 -440 {lab=data_zero_valid_n}
N 4200 -440 4440 -440 {lab=data_zero_valid_n}
N 3920 -330 3920 -230 {lab=data_zero_valid_stack}
N 4440 -520 4440 -440 {lab=data_zero_valid_n}
N 4440 -440 4440 -200 {lab=data_zero_valid_n}
N 4480 -490 4480 -360 {lab=data_zero_valid}
N 4480 -360 4480 -230 {lab=data_zero_valid}
N 4480 -360 4620 -360 {lab=data_zero_valid}
N 3920 0 4200 0 {lab=vdd}
N 4200 0 4480 0 {lab=vdd}
N 3920 480 4480 480 {lab=vss}
N 3920 50 3920 0 {lab=vdd}
N 4200 50 4200 0 {lab=vdd}
N 4480 50 4480 0 {lab=vdd}
N 3920 430 3920 480 {lab=vss}
N 4480 430 4480 480 {lab=vss}
N 3920 110 3920 160 {lab=data_one_valid_n}
N 3920 160 3920 210 {lab=data_one_valid_n}
N 4200 110 4200 160 {lab=data_one_valid_n}
N 3920 160 4200 160 {lab=data_one_valid_n}
N 4200 160 4440 160 {lab=data_one_valid_n}
N 3920 270 3920 370 {lab=data_one_valid_stack}
N 4440 80 4440 160 {lab=data_one_valid_n}
N 4440 160 4440 400 {lab=data_one_valid_n}
N 4480 110 4480 240 {lab=data_one_valid}
N 4480 240 4480 370 {lab=data_one_valid}
N 4480 240 4620 240 {lab=data_one_valid}
N 4440 760 4440 840 {lab=clk_d}
N 4440 840 4440 920 {lab=clk_d}
N 4480 790 4480 840 {lab=clk_d_n}
N 4480 840 4480 890 {lab=clk_d_n}
N 4380 840 4440 840 {lab=clk_d}
N 4480 730 4480 680 {lab=vdd}
N 4480 950 4480 1000 {lab=vss}
N 4420 680 4480 680 {lab=vdd}
N 4420 1000 4480 1000 {lab=vss}
N 4480 840 4600 840 {lab=clk_d_n}
N 5220 -680 5500 -680 {lab=vdd}
N 5500 -680 5780 -680 {lab=vdd}
N 5780 -680 6100 -680 {lab=vdd}
N 5220 -630 5220 -680 {lab=vdd}
N 5500 -630 5500 -680 {lab=vdd}
N 5780 -630 5780 -680 {lab=vdd}
N 5220 -570 5220 -520 {lab=up_hold}
N 5220 -520 5220 -470 {lab=up_hold}
N 5500 -570 5500 -520 {lab=up_hold}
N 5780 -570 5780 -520 {lab=up_hold}
N 5220 -520 5500 -520 {lab=up_hold}
N 5500 -520 5780 -520 {lab=up_hold}
N 5780 -520 6000 -520 {lab=up_hold}
N 5220 -410 5220 -310 {lab=up_top}
N 5220 -250 5220 -200 {lab=up_branch}
N 5220 -200 5500 -200 {lab=up_branch}
N 5220 -200 5220 -150 {lab=up_branch}
N 5220 -90 5220 10 {lab=up_rise_a}
N 5220 70 5220 170 {lab=up_rise_b}
N 5500 -200 5500 -150 {lab=up_branch}
N 5500 -90 5500 10 {lab=up_fall_a}
N 5500 70 5500 170 {lab=up_fall_b}
N 5220 230 5220 400 {lab=vss}
N 5500 230 5500 400 {lab=vss}
N 6100 -630 6100 -680 {lab=vdd}
N 6100 -570 6100 -470 {lab=up_nor_stack}
N 6000 -520 6000 -440 {lab=up_hold}
N 6000 -440 6060 -440 {lab=up_hold}
N 6000 -440 6000 -280 {lab=up_hold}
N 6000 -280 6060 -280 {lab=up_hold}
N 6100 -410 6100 -360 {lab=up}
N 6100 -360 6100 -310 {lab=up}
N 6100 -360 6380 -360 {lab=up}
N 6380 -360 6380 -310 {lab=up}
N 6380 -360 6800 -360 {lab=up}
N 5220 400 5500 400 {lab=vss}
N 5500 400 6100 400 {lab=vss}
N 6100 400 6380 400 {lab=vss}
N 6100 -250 6100 400 {lab=vss}
N 6380 -250 6380 400 {lab=vss}
N 5220 920 5500 920 {lab=vdd}
N 5500 920 5780 920 {lab=vdd}
N 5780 920 6100 920 {lab=vdd}
N 5220 970 5220 920 {lab=vdd}
N 5500 970 5500 920 {lab=vdd}
N 5780 970 5780 920 {lab=vdd}
N 5220 1030 5220 1080 {lab=dn_hold}
N 5220 1080 5220 1130 {lab=dn_hold}
N 5500 1030 5500 1080 {lab=dn_hold}
N 5780 1030 5780 1080 {lab=dn_hold}
N 5220 1080 5500 1080 {lab=dn_hold}
N 5500 1080 5780 1080 {lab=dn_hold}
N 5780 1080 6000 1080 {lab=dn_hold}
N 5220 1190 5220 1290 {lab=dn_top}
N 5220 1350 5220 1400 {lab=dn_branch}
N 5220 1400 5500 1400 {lab=dn_branch}
N 5220 1400 5220 1450 {lab=dn_branch}
N 5220 1510 5220 1610 {lab=dn_rise_a}
N 5220 1670 5220 1770 {lab=dn_rise_b}
N 5500 1400 5500 1450 {lab=dn_branch}
N 5500 1510 5500 1610 {lab=dn_fall_a}
N 5500 1670 5500 1770 {lab=dn_fall_b}
N 5220 1830 5220 2000 {lab=vss}
N 5500 1830 5500 2000 {lab=vss}
N 6100 970 6100 920 {lab=vdd}
N 6100 1030 6100 1130 {lab=dn_nor_stack}
N 6000 1080 6000 1160 {lab=dn_hold}
N 6000 1160 6060 1160 {lab=dn_hold}
N 6000 1160 6000 1320 {lab=dn_hold}
N 6000 1320 6060 1320 {lab=dn_hold}
N 6100 1190 6100 1240 {lab=dn}
N 6100 1240 6100 1290 {lab=dn}
N 6100 1240 6380 1240 {lab=dn}
N 6380 1240 6380 1290 {lab=dn}
N 6380 1240 6800 1240 {lab=dn}
N 5220 2000 5500 2000 {lab=vss}
N 5500 2000 6100 2000 {lab=vss}
N 6100 2000 6380 2000 {lab=vss}
N 6100 1350 6100 2000 {lab=vss}
N 6380 1350 6380 2000 {lab=vss}
C {devices/lab_pin.sym} 220.0 -40.0 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 220.0 40.0 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -140 -380 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 140 -380 0 1 {name=l4 lab=vdd}
C {devices/lab_wire.sym} -140 -320 0 0 {name=l5 lab=data_latch_b}
C {devices/lab_wire.sym} 140 -320 0 1 {name=l6 lab=data_latch}
C {devices/lab_pin.sym} 0 220 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -40 220 0 0 {name=l8 lab=clk_d}
C {devices/lab_wire.sym} 0 160 0 1 {name=l9 lab=data_tail}
C {devices/lab_wire.sym} -160 190 0 1 {name=l10 lab=data_mid_b}
C {devices/lab_wire.sym} 160 190 0 0 {name=l11 lab=data_mid}
C {devices/lab_pin.sym} -230.0 285.0 0 0 {name=l12 lab=data_cap0_b}
C {devices/lab_pin.sym} 230.0 285.0 0 1 {name=l13 lab=data_cap0}
C {devices/lab_pin.sym} -230.0 315.0 0 0 {name=l14 lab=data_cap1_b}
C {devices/lab_pin.sym} 230.0 315.0 0 1 {name=l15 lab=data_cap1}
C {devices/lab_pin.sym} -230.0 345.0 0 0 {name=l16 lab=data_cap2_b}
C {devices/lab_pin.sym} 230.0 345.0 0 1 {name=l17 lab=data_cap2}
C {devices/lab_pin.sym} -230.0 375.0 0 0 {name=l18 lab=data_cap3_b}
C {devices/lab_pin.sym} 230.0 375.0 0 1 {name=l19 lab=data_cap3}
C {devices/lab_pin.sym} -230.0 405.0 0 0 {name=l20 lab=data_cap4_b}
C {devices/lab_pin.sym} 230.0 405.0 0 1 {name=l21 lab=data_cap4}
C {devices/lab_pin.sym} -230.0 435.0 0 0 {name=l22 lab=data_cap5_b}
C {devices/lab_pin.sym} 230.0 435.0 0 1 {name=l23 lab=data_cap5}
C {devices/lab_pin.sym} 580 -280 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 580 -120 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 900 -280 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 900 -120 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1060 -200 0 1 {name=l28 lab=d}
C {devices/lab_wire.sym} 700 -200 0 0 {name=l29 lab=data_zero}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 580 120 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 580 280 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 900 120 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 900 280 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l35 lab=db}
C {devices/lab_wire.sym} 700 200 0 0 {name=l36 lab=data_one}
C {devices/lab_pin.sym} 580 40 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} -160 560 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 220.0 1460.0 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 220.0 1540.0 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} -140 1120 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 140 1120 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} -340 1120 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 340 1120 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} -380 1120 0 0 {name=l45 lab=edge_one}
C {devices/lab_pin.sym} 380 1120 0 1 {name=l46 lab=edge_zero}
C {devices/lab_wire.sym} -140 1180 0 0 {name=l47 lab=edge_latch_b}
C {devices/lab_wire.sym} 140 1180 0 1 {name=l48 lab=edge_latch}
C {devices/lab_pin.sym} 0 1720 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} -40 1720 0 0 {name=l50 lab=clk_e}
C {devices/lab_wire.sym} 0 1660 0 1 {name=l51 lab=edge_tail}
C {devices/lab_wire.sym} -160 1690 0 1 {name=l52 lab=edge_mid_b}
C {devices/lab_wire.sym} 160 1690 0 0 {name=l53 lab=edge_mid}
C {devices/lab_pin.sym} -230.0 1785.0 0 0 {name=l54 lab=edge_cap0_b}
C {devices/lab_pin.sym} 230.0 1785.0 0 1 {name=l55 lab=edge_cap0}
C {devices/lab_pin.sym} -230.0 1815.0 0 0 {name=l56 lab=edge_cap1_b}
C {devices/lab_pin.sym} 230.0 1815.0 0 1 {name=l57 lab=edge_cap1}
C {devices/lab_pin.sym} -230.0 1845.0 0 0 {name=l58 lab=edge_cap2_b}
C {devices/lab_pin.sym} 230.0 1845.0 0 1 {name=l59 lab=edge_cap2}
C {devices/lab_pin.sym} -230.0 1875.0 0 0 {name=l60 lab=edge_cap3_b}
C {devices/lab_pin.sym} 230.0 1875.0 0 1 {name=l61 lab=edge_cap3}
C {devices/lab_pin.sym} -230.0 1905.0 0 0 {name=l62 lab=edge_cap4_b}
C {devices/lab_pin.sym} 230.0 1905.0 0 1 {name=l63 lab=edge_cap4}
C {devices/lab_pin.sym} -230.0 1935.0 0 0 {name=l64 lab=edge_cap5_b}
C {devices/lab_pin.sym} 230.0 1935.0 0 1 {name=l65 lab=edge_cap5}
C {devices/lab_pin.sym} 580 1220 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 580 1380 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 900 1220 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 900 1380 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1060 1300 0 1 {name=l70 lab=e}
C {devices/lab_wire.sym} 700 1300 0 0 {name=l71 lab=edge_zero}
C {devices/lab_pin.sym} 580 1460 0 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 580 1620 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 580 1780 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 900 1620 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 900 1780 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 1060 1700 0 1 {name=l77 lab=eb}
C {devices/lab_wire.sym} 700 1700 0 0 {name=l78 lab=edge_one}
C {devices/lab_pin.sym} 580 1540 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} -340 1040 0 0 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 1720 -440 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1720 -280 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1620 -360 0 0 {name=l83 lab=dnx}
C {devices/lab_pin.sym} 1660 -520 0 0 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 1660 -200 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1840 -360 0 1 {name=l86 lab=next_zero}
C {devices/lab_pin.sym} 2160 -440 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 2160 -280 0 1 {name=l88 lab=vss}
C {devices/lab_pin.sym} 2060 -360 0 0 {name=l89 lab=dbx}
C {devices/lab_pin.sym} 2100 -520 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 2100 -200 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2280 -360 0 1 {name=l92 lab=next_one}
C {devices/lab_pin.sym} 1720 120 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1720 280 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l95 lab=dnx}
C {devices/lab_pin.sym} 1660 40 0 0 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 1660 360 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 1840 200 0 1 {name=l98 lab=next_low}
C {devices/lab_pin.sym} 2160 120 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 2160 280 0 1 {name=l100 lab=vss}
C {devices/lab_pin.sym} 2060 200 0 0 {name=l101 lab=dbx}
C {devices/lab_pin.sym} 2100 40 0 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 2100 360 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2280 200 0 1 {name=l104 lab=next_low_b}
C {devices/lab_pin.sym} 2920 -560 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 3200 -560 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 2920 -400 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 3200 -400 0 1 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 2920 -240 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 2920 -80 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 3200 -240 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 3200 -80 0 1 {name=l112 lab=vss}
C {devices/lab_pin.sym} 2880 -560 0 0 {name=l113 lab=next_low}
C {devices/lab_pin.sym} 3160 -560 0 0 {name=l114 lab=next_low_b}
C {devices/lab_pin.sym} 2880 -400 0 0 {name=l115 lab=dnx}
C {devices/lab_pin.sym} 3160 -400 0 0 {name=l116 lab=dbx}
C {devices/lab_pin.sym} 2880 -240 0 0 {name=l117 lab=dnx}
C {devices/lab_pin.sym} 2880 -80 0 0 {name=l118 lab=dbx}
C {devices/lab_pin.sym} 3160 -240 0 0 {name=l119 lab=next_low}
C {devices/lab_pin.sym} 3160 -80 0 0 {name=l120 lab=next_low_b}
C {devices/lab_pin.sym} 2920 -640 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 3360 -320 0 1 {name=l122 lab=next_valid}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l123 lab=vss}
C {devices/lab_wire.sym} 3160 -480 0 0 {name=l124 lab=next_valid_upper}
C {devices/lab_wire.sym} 3160 -320 0 0 {name=l125 lab=next_valid}
C {devices/lab_wire.sym} 2920 -160 0 0 {name=l126 lab=next_valid_port_stack}
C {devices/lab_wire.sym} 3200 -160 0 1 {name=l127 lab=next_valid_side_stack}
C {devices/lab_pin.sym} 2920 320 0 1 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 3200 320 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 2920 480 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 3200 480 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 2920 640 0 1 {name=l132 lab=vss}
C {devices/lab_pin.sym} 2920 800 0 1 {name=l133 lab=vss}
C {devices/lab_pin.sym} 3200 640 0 1 {name=l134 lab=vss}
C {devices/lab_pin.sym} 3200 800 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 2880 320 0 0 {name=l136 lab=data_zero}
C {devices/lab_pin.sym} 3160 320 0 0 {name=l137 lab=data_one}
C {devices/lab_pin.sym} 2880 480 0 0 {name=l138 lab=d}
C {devices/lab_pin.sym} 3160 480 0 0 {name=l139 lab=db}
C {devices/lab_pin.sym} 2880 640 0 0 {name=l140 lab=d}
C {devices/lab_pin.sym} 2880 800 0 0 {name=l141 lab=db}
C {devices/lab_pin.sym} 3160 640 0 0 {name=l142 lab=data_zero}
C {devices/lab_pin.sym} 3160 800 0 0 {name=l143 lab=data_one}
C {devices/lab_pin.sym} 2920 240 0 0 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 3360 560 0 1 {name=l145 lab=data_valid}
C {devices/lab_pin.sym} 2920 880 0 0 {name=l146 lab=vss}
C {devices/lab_wire.sym} 3160 400 0 0 {name=l147 lab=data_valid_upper}
C {devices/lab_wire.sym} 3160 560 0 0 {name=l148 lab=data_valid}
C {devices/lab_wire.sym} 2920 720 0 0 {name=l149 lab=data_valid_port_stack}
C {devices/lab_wire.sym} 3200 720 0 1 {name=l150 lab=data_valid_side_stack}
C {devices/lab_pin.sym} 2920 1200 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 3200 1200 0 1 {name=l152 lab=vdd}
C {devices/lab_pin.sym} 2920 1360 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 3200 1360 0 1 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 2920 1520 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 2920 1680 0 1 {name=l156 lab=vss}
C {devices/lab_pin.sym} 3200 1520 0 1 {name=l157 lab=vss}
C {devices/lab_pin.sym} 3200 1680 0 1 {name=l158 lab=vss}
C {devices/lab_pin.sym} 2880 1200 0 0 {name=l159 lab=edge_zero}
C {devices/lab_pin.sym} 3160 1200 0 0 {name=l160 lab=edge_one}
C {devices/lab_pin.sym} 2880 1360 0 0 {name=l161 lab=e}
C {devices/lab_pin.sym} 3160 1360 0 0 {name=l162 lab=eb}
C {devices/lab_pin.sym} 2880 1520 0 0 {name=l163 lab=e}
C {devices/lab_pin.sym} 2880 1680 0 0 {name=l164 lab=eb}
C {devices/lab_pin.sym} 3160 1520 0 0 {name=l165 lab=edge_zero}
C {devices/lab_pin.sym} 3160 1680 0 0 {name=l166 lab=edge_one}
C {devices/lab_pin.sym} 2920 1120 0 0 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 3360 1440 0 1 {name=l168 lab=edge_valid}
C {devices/lab_pin.sym} 2920 1760 0 0 {name=l169 lab=vss}
C {devices/lab_wire.sym} 3160 1280 0 0 {name=l170 lab=edge_valid_upper}
C {devices/lab_wire.sym} 3160 1440 0 0 {name=l171 lab=edge_valid}
C {devices/lab_wire.sym} 2920 1600 0 0 {name=l172 lab=edge_valid_port_stack}
C {devices/lab_wire.sym} 3200 1600 0 1 {name=l173 lab=edge_valid_side_stack}
C {devices/lab_pin.sym} 3920 -520 0 1 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 4200 -520 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 3920 -360 0 1 {name=l176 lab=vss}
C {devices/lab_pin.sym} 3920 -200 0 1 {name=l177 lab=vss}
C {devices/lab_pin.sym} 4480 -520 0 1 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 4480 -200 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 3880 -520 0 0 {name=l180 lab=data_zero}
C {devices/lab_pin.sym} 4160 -520 0 0 {name=l181 lab=data_valid}
C {devices/lab_pin.sym} 3880 -360 0 0 {name=l182 lab=data_zero}
C {devices/lab_pin.sym} 3880 -200 0 0 {name=l183 lab=data_valid}
C {devices/lab_pin.sym} 3920 -600 0 0 {name=l184 lab=vdd}
C {devices/lab_pin.sym} 3920 -120 0 0 {name=l185 lab=vss}
C {devices/lab_pin.sym} 4620 -360 0 1 {name=l186 lab=data_zero_valid}
C {devices/lab_wire.sym} 4340 -440 0 0 {name=l187 lab=data_zero_valid_n}
C {devices/lab_wire.sym} 3920 -280 0 1 {name=l188 lab=data_zero_valid_stack}
C {devices/lab_pin.sym} 3920 80 0 1 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 4200 80 0 1 {name=l190 lab=vdd}
C {devices/lab_pin.sym} 3920 240 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 3920 400 0 1 {name=l192 lab=vss}
C {devices/lab_pin.sym} 4480 80 0 1 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 4480 400 0 1 {name=l194 lab=vss}
C {devices/lab_pin.sym} 3880 80 0 0 {name=l195 lab=data_one}
C {devices/lab_pin.sym} 4160 80 0 0 {name=l196 lab=data_valid}
C {devices/lab_pin.sym} 3880 240 0 0 {name=l197 lab=data_one}
C {devices/lab_pin.sym} 3880 400 0 0 {name=l198 lab=data_valid}
C {devices/lab_pin.sym} 3920 0 0 0 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 3920 480 0 0 {name=l200 lab=vss}
C {devices/lab_pin.sym} 4620 240 0 1 {name=l201 lab=data_one_valid}
C {devices/lab_wire.sym} 4340 160 0 0 {name=l202 lab=data_one_valid_n}
C {devices/lab_wire.sym} 3920 320 0 1 {name=l203 lab=data_one_valid_stack}
C {devices/lab_pin.sym} 4480 760 0 1 {name=l204 lab=vdd}
C {devices/lab_pin.sym} 4480 920 0 1 {name=l205 lab=vss}
C {devices/lab_pin.sym} 4380 840 0 0 {name=l206 lab=clk_d}
C {devices/lab_pin.sym} 4420 680 0 0 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 4420 1000 0 0 {name=l208 lab=vss}
C {devices/lab_pin.sym} 4600 840 0 1 {name=l209 lab=clk_d_n}
C {devices/lab_pin.sym} 5220 -600 0 1 {name=l210 lab=vdd}
C {devices/lab_pin.sym} 5500 -600 0 1 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 5780 -600 0 1 {name=l212 lab=vdd}
C {devices/lab_pin.sym} 5180 -600 0 0 {name=l213 lab=next_valid}
C {devices/lab_pin.sym} 5460 -600 0 0 {name=l214 lab=edge_valid}
C {devices/lab_pin.sym} 5740 -600 0 0 {name=l215 lab=up}
C {devices/lab_pin.sym} 5220 -440 0 1 {name=l216 lab=vss}
C {devices/lab_pin.sym} 5220 -280 0 1 {name=l217 lab=vss}
C {devices/lab_pin.sym} 5180 -440 0 0 {name=l218 lab=next_valid}
C {devices/lab_pin.sym} 5180 -280 0 0 {name=l219 lab=edge_valid}
C {devices/lab_pin.sym} 5220 -680 0 0 {name=l220 lab=vdd}
C {devices/lab_wire.sym} 5720 -520 0 0 {name=l221 lab=up_hold}
C {devices/lab_wire.sym} 5220 -360 0 1 {name=l222 lab=up_top}
C {devices/lab_wire.sym} 5440 -200 0 0 {name=l223 lab=up_branch}
C {devices/lab_pin.sym} 5220 -120 0 1 {name=l224 lab=vss}
C {devices/lab_pin.sym} 5180 -120 0 0 {name=l225 lab=next_one}
C {devices/lab_pin.sym} 5220 40 0 1 {name=l226 lab=vss}
C {devices/lab_pin.sym} 5180 40 0 0 {name=l227 lab=edge_one}
C {devices/lab_wire.sym} 5220 -40 0 1 {name=l228 lab=up_rise_a}
C {devices/lab_pin.sym} 5220 200 0 1 {name=l229 lab=vss}
C {devices/lab_pin.sym} 5180 200 0 0 {name=l230 lab=data_zero_valid}
C {devices/lab_wire.sym} 5220 120 0 1 {name=l231 lab=up_rise_b}
C {devices/lab_pin.sym} 5500 -120 0 1 {name=l232 lab=vss}
C {devices/lab_pin.sym} 5460 -120 0 0 {name=l233 lab=next_zero}
C {devices/lab_pin.sym} 5500 40 0 1 {name=l234 lab=vss}
C {devices/lab_pin.sym} 5460 40 0 0 {name=l235 lab=edge_zero}
C {devices/lab_wire.sym} 5500 -40 0 1 {name=l236 lab=up_fall_a}
C {devices/lab_pin.sym} 5500 200 0 1 {name=l237 lab=vss}
C {devices/lab_pin.sym} 5460 200 0 0 {name=l238 lab=data_one_valid}
C {devices/lab_wire.sym} 5500 120 0 1 {name=l239 lab=up_fall_b}
C {devices/lab_pin.sym} 6100 -600 0 1 {name=l240 lab=vdd}
C {devices/lab_pin.sym} 6100 -440 0 1 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 6100 -280 0 1 {name=l242 lab=vss}
C {devices/lab_pin.sym} 6380 -280 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 6060 -600 0 0 {name=l244 lab=clk_d_n}
C {devices/lab_pin.sym} 6340 -280 0 0 {name=l245 lab=clk_d_n}
C {devices/lab_wire.sym} 6100 -520 0 1 {name=l246 lab=up_nor_stack}
C {devices/lab_pin.sym} 5220 400 0 0 {name=l247 lab=vss}
C {devices/lab_pin.sym} 5220 1000 0 1 {name=l248 lab=vdd}
C {devices/lab_pin.sym} 5500 1000 0 1 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 5780 1000 0 1 {name=l250 lab=vdd}
C {devices/lab_pin.sym} 5180 1000 0 0 {name=l251 lab=next_valid}
C {devices/lab_pin.sym} 5460 1000 0 0 {name=l252 lab=edge_valid}
C {devices/lab_pin.sym} 5740 1000 0 0 {name=l253 lab=dn}
C {devices/lab_pin.sym} 5220 1160 0 1 {name=l254 lab=vss}
C {devices/lab_pin.sym} 5220 1320 0 1 {name=l255 lab=vss}
C {devices/lab_pin.sym} 5180 1160 0 0 {name=l256 lab=next_valid}
C {devices/lab_pin.sym} 5180 1320 0 0 {name=l257 lab=edge_valid}
C {devices/lab_pin.sym} 5220 920 0 0 {name=l258 lab=vdd}
C {devices/lab_wire.sym} 5720 1080 0 0 {name=l259 lab=dn_hold}
C {devices/lab_wire.sym} 5220 1240 0 1 {name=l260 lab=dn_top}
C {devices/lab_wire.sym} 5440 1400 0 0 {name=l261 lab=dn_branch}
C {devices/lab_pin.sym} 5220 1480 0 1 {name=l262 lab=vss}
C {devices/lab_pin.sym} 5180 1480 0 0 {name=l263 lab=next_one}
C {devices/lab_pin.sym} 5220 1640 0 1 {name=l264 lab=vss}
C {devices/lab_pin.sym} 5180 1640 0 0 {name=l265 lab=edge_zero}
C {devices/lab_wire.sym} 5220 1560 0 1 {name=l266 lab=dn_rise_a}
C {devices/lab_pin.sym} 5220 1800 0 1 {name=l267 lab=vss}
C {devices/lab_pin.sym} 5180 1800 0 0 {name=l268 lab=data_zero_valid}
C {devices/lab_wire.sym} 5220 1720 0 1 {name=l269 lab=dn_rise_b}
C {devices/lab_pin.sym} 5500 1480 0 1 {name=l270 lab=vss}
C {devices/lab_pin.sym} 5460 1480 0 0 {name=l271 lab=next_zero}
C {devices/lab_pin.sym} 5500 1640 0 1 {name=l272 lab=vss}
C {devices/lab_pin.sym} 5460 1640 0 0 {name=l273 lab=edge_one}
C {devices/lab_wire.sym} 5500 1560 0 1 {name=l274 lab=dn_fall_a}
C {devices/lab_pin.sym} 5500 1800 0 1 {name=l275 lab=vss}
C {devices/lab_pin.sym} 5460 1800 0 0 {name=l276 lab=data_one_valid}
C {devices/lab_wire.sym} 5500 1720 0 1 {name=l277 lab=dn_fall_b}
C {devices/lab_pin.sym} 6100 1000 0 1 {name=l278 lab=vdd}
C {devices/lab_pin.sym} 6100 1160 0 1 {name=l279 lab=vdd}
C {devices/lab_pin.sym} 6100 1320 0 1 {name=l280 lab=vss}
C {devices/lab_pin.sym} 6380 1320 0 1 {name=l281 lab=vss}
C {devices/lab_pin.sym} 6060 1000 0 0 {name=l282 lab=clk_d_n}
C {devices/lab_pin.sym} 6340 1320 0 0 {name=l283 lab=clk_d_n}
C {devices/lab_wire.sym} 6100 1080 0 1 {name=l284 lab=dn_nor_stack}
C {devices/lab_pin.sym} 5220 2000 0 0 {name=l285 lab=vss}
