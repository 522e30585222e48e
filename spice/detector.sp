TATREC detector slice with its neighbour in the lane's clock network, glitch and delay bench

* half of the differential input
.param vcm=0.8 large=0.1 small=0.01

* RING NODES
* Each phase buffer takes a ring node as the lane's ring gives it at 500 MHz, 300 ps from 10 to 90 % and
* 1020 ps above half supply at every corner. lead moves the nodes earlier by the buffers' delay, which the
* control block measures first, so that the data clock rises at 1 ns and every case keeps its place against the
* edge clock.
.param lead=0 ring_edge=375p ring_high=1020p
.param ring_start={1n - lead - ring_edge/2}
.csparam half={vdd/2}

.include spice/slice_fixture.sp
.include build/tatrec_retimer.sp

* SUPPLIES
vsupply_dut vdd_dut 0 {vdd}
vsupply vdd 0 {vdd}

* CLOCKS
* Ring nodes 0 to 3 through their starved stages (about 2 kohm at 500 MHz) into the phase buffers, with the
* lane's 100 um of phase line. The divider takes ph0 as in the clock generator.
vring0 ring0_drive 0 pulse(0 {vdd} {ring_start} {ring_edge} {ring_edge} {ring_high-ring_edge} 2n)
vring1 ring1_drive 0 pulse(0 {vdd} {ring_start+0.2n} {ring_edge} {ring_edge} {ring_high-ring_edge} 2n)
vring2 ring2_drive 0 pulse(0 {vdd} {ring_start+0.4n} {ring_edge} {ring_edge} {ring_high-ring_edge} 2n)
vring3 ring3_drive 0 pulse(0 {vdd} {ring_start+0.6n} {ring_edge} {ring_edge} {ring_high-ring_edge} 2n)
rring0 ring0_drive ring0 2k
rring1 ring1_drive ring1 2k
rring2 ring2_drive ring2 2k
rring3 ring3_drive ring3 2k
xbuf0 ring0 clk_d vdd 0 tatrec_clkbuf
xbuf1 ring1 clk_e vdd 0 tatrec_clkbuf
xbuf2 ring2 clk_x vdd 0 tatrec_clkbuf
xbuf3 ring3 clk_xe vdd 0 tatrec_clkbuf
cw_clk_d clk_d 0 20f
cw_clk_e clk_e 0 20f
cw_clk_x clk_x 0 20f
cw_clk_xe clk_xe 0 20f
xdiv clk_d clk_word vdd 0 tatrec_div2

* INPUT
* Each 2 ns cycle holds one case: a transition swept across the edge clock, none, or a zero plateau over the edge clock.
vcommon common 0 {vcm}
vdata_p data_p common pwl(
+ 400p 0 440p {large} 1060p {large} 1100p {-large}
+ 2400p {-large} 2440p {-large} 3060p {-large} 3100p {large}
+ 4400p {large} 4440p {large} 5300p {large} 5340p {-large}
+ 6400p {-large} 6440p {-large} 7300p {-large} 7340p {large}
+ 8400p {large} 8440p {large}
+ 10400p {large} 10440p {large} 11140p {large} 11180p {-large}
+ 12400p {-large} 12440p {-large} 13140p {-large} 13180p {large}
+ 14400p {large} 14440p {large} 15080p {large} 15120p 0 15280p 0 15320p {-large}
+ 16400p {-large} 16440p {large} 17220p {large} 17260p {-large}
+ 18400p {-large} 18440p {-large} 19220p {-large} 19260p {large}
+ 20400p {large} 20440p {-large}
+ 22400p {-large} 22440p {large} 23168p {large} 23208p {-large}
+ 24400p {-large} 24440p {-large} 25168p {-large} 25208p {large}
+ 26400p {large} 26440p {large} 27192p {large} 27232p {-large}
+ 28400p {-large} 28440p {-large} 29192p {-large} 29232p {large}
+ 30400p {large} 30440p {-large} 31080p {-large} 31120p 0 31280p 0 31320p {large}
+ 32400p {large} 32440p {small} 33060p {small} 33100p {-small}
+ 34400p {-small} 34440p {-small} 35060p {-small} 35100p {small}
+ 36400p {small} 36440p {small} 37300p {small} 37340p {-small}
+ 38400p {-small} 38440p {-small} 39300p {-small} 39340p {small}
+ 40400p {small} 40440p {small}
+ 42400p {small} 42440p {small} 43140p {small} 43180p {-small}
+ 44400p {-small} 44440p {-small} 45140p {-small} 45180p {small}
+ 46400p {small} 46440p {small} 47080p {small} 47120p 0 47280p 0 47320p {-small}
+ 48400p {-small} 48440p {small} 49220p {small} 49260p {-small}
+ 50400p {-small} 50440p {-small} 51220p {-small} 51260p {small}
+ 52400p {small} 52440p {-small}
+ 54400p {-small} 54440p {small} 55168p {small} 55208p {-small}
+ 56400p {-small} 56440p {-small} 57168p {-small} 57208p {small}
+ 58400p {small} 58440p {small} 59192p {small} 59232p {-small}
+ 60400p {-small} 60440p {-small} 61192p {-small} 61232p {small}
+ 62400p {small} 62440p {-small} 63080p {-small} 63120p 0 63280p 0 63320p {small} )
vdata_n common data_n pwl(
+ 400p 0 440p {large} 1060p {large} 1100p {-large}
+ 2400p {-large} 2440p {-large} 3060p {-large} 3100p {large}
+ 4400p {large} 4440p {large} 5300p {large} 5340p {-large}
+ 6400p {-large} 6440p {-large} 7300p {-large} 7340p {large}
+ 8400p {large} 8440p {large}
+ 10400p {large} 10440p {large} 11140p {large} 11180p {-large}
+ 12400p {-large} 12440p {-large} 13140p {-large} 13180p {large}
+ 14400p {large} 14440p {large} 15080p {large} 15120p 0 15280p 0 15320p {-large}
+ 16400p {-large} 16440p {large} 17220p {large} 17260p {-large}
+ 18400p {-large} 18440p {-large} 19220p {-large} 19260p {large}
+ 20400p {large} 20440p {-large}
+ 22400p {-large} 22440p {large} 23168p {large} 23208p {-large}
+ 24400p {-large} 24440p {-large} 25168p {-large} 25208p {large}
+ 26400p {large} 26440p {large} 27192p {large} 27232p {-large}
+ 28400p {-large} 28440p {-large} 29192p {-large} 29232p {large}
+ 30400p {large} 30440p {-large} 31080p {-large} 31120p 0 31280p 0 31320p {large}
+ 32400p {large} 32440p {small} 33060p {small} 33100p {-small}
+ 34400p {-small} 34440p {-small} 35060p {-small} 35100p {small}
+ 36400p {small} 36440p {small} 37300p {small} 37340p {-small}
+ 38400p {-small} 38440p {-small} 39300p {-small} 39340p {small}
+ 40400p {small} 40440p {small}
+ 42400p {small} 42440p {small} 43140p {small} 43180p {-small}
+ 44400p {-small} 44440p {-small} 45140p {-small} 45180p {small}
+ 46400p {small} 46440p {small} 47080p {small} 47120p 0 47280p 0 47320p {-small}
+ 48400p {-small} 48440p {small} 49220p {small} 49260p {-small}
+ 50400p {-small} 50440p {-small} 51220p {-small} 51260p {small}
+ 52400p {small} 52440p {-small}
+ 54400p {-small} 54440p {small} 55168p {small} 55208p {-small}
+ 56400p {-small} 56440p {-small} 57168p {-small} 57208p {small}
+ 58400p {small} 58440p {small} 59192p {small} 59232p {-small}
+ 60400p {-small} 60440p {-small} 61192p {-small} 61232p {small}
+ 62400p {small} 62440p {-small} 63080p {-small} 63120p 0 63280p 0 63320p {small} )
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

* HOLD FIXTURES
* Each resistor ties the two latch nodes of one sampler, so that sampler stays at its balance point.
* They are open in the main run and closed one at a time in the hold runs.
rhold_edge xdut.edge_latch xdut.edge_latch_b 1e12
rhold_data xdut.data_latch xdut.data_latch_b 1e12
rhold_next xnext.data_latch xnext.data_latch_b 1e12

* LOADS
* The retimer's own cells as it places them on these nets: an input latch on each port pair, and on each phase
* the one flop and 10 fF of wire that it puts there (ph0 clocks slice 1's edge, ph1 to ph3 the absent slices 2 and
* 3, whose data sit at vdd).
xlatch_d db d held_d vdd 0 tatrec_retimer_latch
xlatch_e eb e held_e vdd 0 tatrec_retimer_latch
xlatch_next_d next_db next_d held_next_d vdd 0 tatrec_retimer_latch
xlatch_next_e next_eb next_e held_next_e vdd 0 tatrec_retimer_latch
xflop_d held_next_e clk_d first_d vdd 0 tatrec_retimer_flop
xflop_e vdd clk_e first_e vdd 0 tatrec_retimer_flop
xflop_x vdd clk_x first_x vdd 0 tatrec_retimer_flop
xflop_xe vdd clk_xe first_xe vdd 0 tatrec_retimer_flop
cw_retimer_d clk_d 0 10f
cw_retimer_e clk_e 0 10f
cw_retimer_x clk_x 0 10f
cw_retimer_xe clk_xe 0 10f
xprevious_d d vdd 0 neighbour_load
xprevious_db db vdd 0 neighbour_load
xpump_up up 0 pump_load
xpump_dn dn 0 pump_load
xpump_next_up next_up 0 pump_load
xpump_next_dn next_dn 0 pump_load

.control
* BUFFER DELAY
* Vectors live in the plot of their transient, so the delay is carried on as a variable.
tran 5p 5n 0 10p
meas tran buffer_delay trig v(ring0) val=$&half rise=2 targ v(clk_d) val=$&half rise=2
let buffer_delay_ps = buffer_delay * 1e12
set buffer_delay_ps = $&buffer_delay_ps
alterparam lead = $&buffer_delay
reset

* The internal step is capped at 10 ps under the 2 ps print step. Against a 2 ps cap at tt, the delay moved by
* 0.9 ps and the pulse widths by 1.2 ps, in a quarter of the run time. The run goes on 1 ns past the last
* case's cycle, so that a late pulse of that case still ends inside the run and can be judged.
tran 2p 66n 0 10p
echo "buffer_delay_ps = $buffer_delay_ps"

* CLOCK AS THE SLICE SEES IT
meas tran data_clock_rise when v(clk_d)=$&half rise=20
meas tran data_clock_fall when v(clk_d)=$&half fall=20
let phase_high_ps = (data_clock_fall - data_clock_rise) * 1e12
echo "phase_high_ps = $&phase_high_ps"

* WAVEFORMS FOR THE POST SCRIPT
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

* POWER
meas tran supply_current avg i(vsupply_dut) from=1n to=65n
meas tran supply_level avg v(vdd_dut) from=1n to=65n
let power_uw = -supply_current * supply_level * 1e6
echo "power_uw = $&power_uw"

* HOLD RUNS
* Four 200 mV cycles with a transition between the data and neighbour clocks, so D and DX differ.
alter rhold_edge = 1
tran 2p 9n 0 10p
let supply = v(vdd_dut)
let clock_data = v(clk_d)
let up = v(up)
let dn = v(dn)
let held = v(e)
let held_b = v(eb)
wrdata detector_hold_edge.txt supply clock_data up dn held held_b

alter rhold_edge = 1e12
alter rhold_data = 1
tran 2p 9n 0 10p
let supply = v(vdd_dut)
let clock_data = v(clk_d)
let up = v(up)
let dn = v(dn)
let held = v(d)
let held_b = v(db)
wrdata detector_hold_data.txt supply clock_data up dn held held_b

alter rhold_data = 1e12
alter rhold_next = 1
tran 2p 9n 0 10p
let supply = v(vdd_dut)
let clock_data = v(clk_d)
let up = v(up)
let dn = v(dn)
let held = v(next_d)
let held_b = v(next_db)
wrdata detector_hold_next.txt supply clock_data up dn held held_b
.endc

.end
