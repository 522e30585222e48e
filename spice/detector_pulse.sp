TATREC detector slice with its neighbour, UP and DN pulses for the model at 200 mV and 20 mV

* half of the differential input
.param vcm=0.8 large=0.1 small=0.01

.include spice/slice_fixture.sp

* SUPPLIES
vsupply_dut vdd_dut 0 {vdd}
vsupply vdd 0 {vdd}

* CLOCKS
* Each source drives an inverter stage, so the sources run inverted. The data clock rises at 1 ns plus the stage delay.
vclock_d clock_d_drive 0 pulse({vdd} 0 0.96n 40p 40p 960p 2n)
vclock_e clock_e_drive 0 pulse({vdd} 0 1.16n 40p 40p 960p 2n)
vclock_x clock_x_drive 0 pulse({vdd} 0 1.36n 40p 40p 960p 2n)
vclock_xe clock_xe_drive 0 pulse({vdd} 0 1.56n 40p 40p 960p 2n)
rclock_d clock_d_drive clock_d_in 100
rclock_e clock_e_drive clock_e_in 100
rclock_x clock_x_drive clock_x_in 100
rclock_xe clock_xe_drive clock_xe_in 100
xclock_d clock_d_in clk_d vdd 0 clock_driver
xclock_e clock_e_in clk_e vdd 0 clock_driver
xclock_x clock_x_in clk_x vdd 0 clock_driver
xclock_xe clock_xe_in clk_xe vdd 0 clock_driver

* INPUT
* Each 2 ns cycle moves the input 120 ps before or after the edge clock: UP then DN twice at 200 mV, then at 20 mV.
vcommon common 0 {vcm}
vdata_p data_p common pwl(
+ 400p 0 440p {large} 1060p {large} 1100p {-large}
+ 2400p {-large} 2440p {-large} 3060p {-large} 3100p {large}
+ 4400p {large} 4440p {large} 5300p {large} 5340p {-large}
+ 6400p {-large} 6440p {-large} 7300p {-large} 7340p {large}
+ 8400p {large} 8440p {small} 9060p {small} 9100p {-small}
+ 10400p {-small} 10440p {-small} 11060p {-small} 11100p {small}
+ 12400p {small} 12440p {small} 13300p {small} 13340p {-small}
+ 14400p {-small} 14440p {-small} 15300p {-small} 15340p {small} )
vdata_n common data_n pwl(
+ 400p 0 440p {large} 1060p {large} 1100p {-large}
+ 2400p {-large} 2440p {-large} 3060p {-large} 3100p {large}
+ 4400p {large} 4440p {large} 5300p {large} 5340p {-large}
+ 6400p {-large} 6440p {-large} 7300p {-large} 7340p {large}
+ 8400p {large} 8440p {small} 9060p {small} 9100p {-small}
+ 10400p {-small} 10440p {-small} 11060p {-small} 11100p {small}
+ 12400p {small} 12440p {small} 13300p {small} 13340p {-small}
+ 14400p {-small} 14440p {-small} 15300p {-small} 15340p {small} )
rsource_p data_p inp 200
rsource_n data_n inn 200
cw_inp inp 0 40f
cw_inn inn 0 40f

* SLICES
* Both slices hold their trims at code 0, every line at vdd.
xdut inp inn clk_d clk_e next_d next_db d db e eb up dn
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd_dut 0 tatrec_slice
xnext inp inn clk_x clk_xe vdd vdd next_d next_db next_e next_eb next_up next_dn
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 tatrec_slice
cw_d d 0 20f
cw_db db 0 20f
cw_next_d next_d 0 20f
cw_next_db next_db 0 20f

* LOADS
xload_d d vdd 0 retimer_load
xload_db db vdd 0 retimer_load
xload_e e vdd 0 retimer_load
xload_eb eb vdd 0 retimer_load
xload_next_d next_d vdd 0 retimer_load
xload_next_db next_db vdd 0 retimer_load
xload_next_e next_e vdd 0 retimer_load
xload_next_eb next_eb vdd 0 retimer_load
xprevious_d d vdd 0 neighbour_load
xprevious_db db vdd 0 neighbour_load
xpump_up up 0 pump_load
xpump_dn dn 0 pump_load
xpump_next_up next_up 0 pump_load
xpump_next_dn next_dn 0 pump_load

.control
* The internal step is capped at 10 ps, as in detector.sp.
tran 2p 17n 0 10p
let supply = v(vdd_dut)
let clock_data = v(clk_d)
let clock_edge = v(clk_e)
let input = v(inp) - v(inn)
let up = v(up)
let dn = v(dn)
let data_valid = v(xdut.data_valid)
let edge_valid = v(xdut.edge_valid)
let next_valid = v(xdut.next_valid)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata detector.txt supply clock_data clock_edge input up dn data_valid edge_valid next_valid
.endc

.end
