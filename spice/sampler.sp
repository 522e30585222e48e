TATREC detector slice, sampler offset, regeneration and clock-to-output bench

* The ramp runs from -30 mV to +30 mV differential over 40 cycles, 1.5 mV a cycle, about shift.
.param vcm=0.8 ramp_on=1 step_on=0 shift=0

.include spice/slice_fixture.sp

* SUPPLIES
vsupply vdd 0 {vdd}

* CLOCKS
* Each source drives an inverter stage, so the sources run inverted. The data clock rises at 1 ns plus the
* stage delay, the edge clock 200 ps later.
vclock_d clock_d_drive 0 pulse({vdd} 0 0.96n 40p 40p 960p 2n)
vclock_e clock_e_drive 0 pulse({vdd} 0 1.16n 40p 40p 960p 2n)
rclock_d clock_d_drive clock_d_in 100
rclock_e clock_e_drive clock_e_in 100
xclock_d clock_d_in clk_d vdd 0 clock_driver
xclock_e clock_e_in clk_e vdd 0 clock_driver

* INPUT
* Half of the differential input on each side. The steps are 20 mV and 6 mV either way about shift.
vcommon common 0 {vcm}
vramp_p ramp_p common pwl(0 {-0.015*ramp_on} 0.4n {-0.015*ramp_on} 80.4n {0.015*ramp_on})
vramp_n common ramp_n pwl(0 {-0.015*ramp_on} 0.4n {-0.015*ramp_on} 80.4n {0.015*ramp_on})
vstep_p data_p ramp_p pwl(0 {shift/2+0.01*step_on} 2.4n {shift/2+0.01*step_on} 2.44n {shift/2-0.01*step_on}
+ 4.4n {shift/2-0.01*step_on} 4.44n {shift/2+0.003*step_on} 6.4n {shift/2+0.003*step_on} 6.44n {shift/2-0.003*step_on})
vstep_n ramp_n data_n pwl(0 {shift/2+0.01*step_on} 2.4n {shift/2+0.01*step_on} 2.44n {shift/2-0.01*step_on}
+ 4.4n {shift/2-0.01*step_on} 4.44n {shift/2+0.003*step_on} 6.4n {shift/2+0.003*step_on} 6.44n {shift/2-0.003*step_on})
rsource_p data_p inp 200
rsource_n data_n inn 200
cw_inp inp 0 40f
cw_inn inn 0 40f

* SLICE
xdut inp inn clk_d clk_e vdd vdd d db e eb up dn vdd 0 tatrec_slice
cw_d d 0 20f
cw_db db 0 20f

* LOADS
xload_d d vdd 0 retimer_load
xload_db db vdd 0 retimer_load
xload_e e vdd 0 retimer_load
xload_eb eb vdd 0 retimer_load
xprevious_d d vdd 0 neighbour_load
xprevious_db db vdd 0 neighbour_load

.control
* Vectors live in the plot of their transient, so figures carried from one run to the next are variables.
set period = 2e-9

* OFFSET
* The first cycle that reads a one sets each sampler's offset, taken halfway between its input and the cycle
* before. The edge sampler decides 200 ps after the data sampler, 0.15 mV later on the ramp.
tran 10p 82n
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran first_clock when v(clk_d)=$&half rise=1
set first_clock = $&first_clock
let input = v(data_p) - v(data_n)
foreach sampler d e
  let decision = v($sampler) - v({$sampler}b)
  meas tran flip when decision=$&half rise=1
  let sample_time = $first_clock + floor((flip - $first_clock) / $period) * $period
  let previous_time = sample_time - $period
  meas tran input_one find input at=$&sample_time
  meas tran input_zero find input at=$&previous_time
  let offset = (input_one + input_zero) / 2
  set offset_$sampler = $&offset
end
let offset_mv = $offset_d * 1e3
let edge_offset_mv = $offset_e * 1e3
echo "offset_mv = $&offset_mv"
echo "edge_offset_mv = $&edge_offset_mv"

* CLOCK TO OUTPUT
alterparam ramp_on=0
alterparam step_on=1
alterparam shift=$offset_d
reset
tran 10p 8.5n
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran tcq_one_20 trig v(clk_d) val=$&half rise=1 td=0.5n targ v(db) val=$&half fall=1 td=0.5n
meas tran tcq_zero_20 trig v(clk_d) val=$&half rise=1 td=2.5n targ v(d) val=$&half fall=1 td=2.5n
meas tran tcq_one_6 trig v(clk_d) val=$&half rise=1 td=4.5n targ v(db) val=$&half fall=1 td=4.5n
meas tran tcq_zero_6 trig v(clk_d) val=$&half rise=1 td=6.5n targ v(d) val=$&half fall=1 td=6.5n
let tcq_20mv_ps = max(tcq_one_20, tcq_zero_20) * 1e12
let tcq_6mv_ps = max(tcq_one_6, tcq_zero_6) * 1e12
echo "tcq_20mv_ps = $&tcq_20mv_ps"
echo "tcq_6mv_ps = $&tcq_6mv_ps"

* REGENERATION
* The input is held 1 mV beyond each sampler's offset, so the latch leaves balance slowly. The time constant
* is the time for the latch nodes' difference to grow from 20 mV to 200 mV, over ln 10, in the second cycle.
alterparam step_on=0
set helds = ( $offset_d $offset_e )
set clock_delays = ( 0 200e-12 )
set index = 1
foreach sampler data edge
  let held = $helds[$index] + 1e-3
  alterparam shift=$&held
  reset
  tran 5p 4n
  let start = $first_clock + $period + $clock_delays[$index] - 0.1e-9
  let difference = abs(v(xdut.{$sampler}_latch) - v(xdut.{$sampler}_latch_b))
  meas tran small when difference=0.02 rise=1 td=$&start
  meas tran large when difference=0.2 rise=1 td=$&start
  let tau_ps = (large - small) / ln(10) * 1e12
  echo "{$sampler}_tau_ps = $&tau_ps"
  let index = $index + 1
  set index = $&index
end
.endc

.end
