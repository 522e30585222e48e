TATREC detector slice, sampler offset, trim search, regeneration and clock-to-output bench

* The ramp runs over ramp_span differential in ramp_cycles cycles about shift: -30 to +30 mV in 40 cycles,
* 1.5 mV a cycle, unless the control block moves it. code_data and code_edge are the samplers' trims.
.param vcm=0.8 ramp_on=1 ramp_span=0.06 ramp_cycles=40 step_on=0 shift=0 code_data=0 code_edge=0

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
vramp_p ramp_p common pwl(0 {-ramp_span/4*ramp_on} 0.4n {-ramp_span/4*ramp_on}
+ {0.4n+2n*ramp_cycles} {ramp_span/4*ramp_on})
vramp_n common ramp_n pwl(0 {-ramp_span/4*ramp_on} 0.4n {-ramp_span/4*ramp_on}
+ {0.4n+2n*ramp_cycles} {ramp_span/4*ramp_on})
vstep_p data_p ramp_p pwl(0 {shift/2+0.01*step_on} 2.4n {shift/2+0.01*step_on} 2.44n {shift/2-0.01*step_on}
+ 4.4n {shift/2-0.01*step_on} 4.44n {shift/2+0.003*step_on} 6.4n {shift/2+0.003*step_on} 6.44n {shift/2-0.003*step_on})
vstep_n ramp_n data_n pwl(0 {shift/2+0.01*step_on} 2.4n {shift/2+0.01*step_on} 2.44n {shift/2-0.01*step_on}
+ 4.4n {shift/2-0.01*step_on} 4.44n {shift/2+0.003*step_on} 6.4n {shift/2+0.003*step_on} 6.44n {shift/2-0.003*step_on})
rsource_p data_p inp 200
rsource_n data_n inn 200
cw_inp inp 0 40f
cw_inn inn 0 40f

* TRIMS
xtrim_data data_cap0 data_cap1 data_cap2 data_cap3 data_cap4 data_cap5 data_cap0_b data_cap1_b data_cap2_b
+ data_cap3_b data_cap4_b data_cap5_b vdd 0 trim_lines code={code_data}
xtrim_edge edge_cap0 edge_cap1 edge_cap2 edge_cap3 edge_cap4 edge_cap5 edge_cap0_b edge_cap1_b edge_cap2_b
+ edge_cap3_b edge_cap4_b edge_cap5_b vdd 0 trim_lines code={code_edge}

* SLICE
xdut inp inn clk_d clk_e vdd vdd d db e eb up dn data_cap0 data_cap1 data_cap2 data_cap3 data_cap4 data_cap5
+ data_cap0_b data_cap1_b data_cap2_b data_cap3_b data_cap4_b data_cap5_b edge_cap0 edge_cap1 edge_cap2 edge_cap3
+ edge_cap4 edge_cap5 edge_cap0_b edge_cap1_b edge_cap2_b edge_cap3_b edge_cap4_b edge_cap5_b vdd 0 tatrec_slice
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

* TRIM SEARCH
* A successive approximation on both trims together with zero input, one transient a step. Each step reads the
* decisions of the second cycle, since the first starts from the operating point. A one at code 0 means a
* threshold below zero, so the search runs toward negative codes; a bit stays set while the decision is
* still the one at code 0.
alterparam ramp_on=0
set directions = ( 1 1 )
set magnitudes = ( 0 0 )
set firsts = ( 0 0 )
set weights = ( 0 32 16 8 4 2 1 )
set read_delays = ( 0.75e-9 0.95e-9 )
foreach weight $weights
  let trial_d = $magnitudes[1] + $weight
  let trial_e = $magnitudes[2] + $weight
  let code_d = $directions[1] * trial_d
  let code_e = $directions[2] * trial_e
  alterparam code_data=$&code_d
  alterparam code_edge=$&code_e
  reset
  tran 10p 4.2n
  meas tran supply find v(vdd) at=1n
  let half = supply / 2
  meas tran first_clock when v(clk_d)=$&half rise=1
  set first_clock = $&first_clock
  set index = 1
  foreach sampler d e
    let read_time = $first_clock + $period + $read_delays[$index]
    let decision = v($sampler) - v({$sampler}b)
    meas tran decided find decision at=$&read_time
    let one = decided gt 0
    set one_$sampler = $&one
    let index = $index + 1
    set index = $&index
  end
  if $weight eq 0
    let direction_d = 1 - 2 * $one_d
    let direction_e = 1 - 2 * $one_e
    set directions = ( $&direction_d $&direction_e )
    set firsts = ( $one_d $one_e )
  else
    let keep_d = 1 - abs($one_d - $firsts[1])
    let keep_e = 1 - abs($one_e - $firsts[2])
    let magnitude_d = $magnitudes[1] + $weight * keep_d
    let magnitude_e = $magnitudes[2] + $weight * keep_e
    set magnitudes = ( $&magnitude_d $&magnitude_e )
  end
end
let trim_code = $directions[1] * $magnitudes[1]
let edge_trim_code = $directions[2] * $magnitudes[2]
echo "trim_code = $&trim_code"
echo "edge_trim_code = $&edge_trim_code"
set found_d = $&trim_code
set found_e = $&edge_trim_code

* THRESHOLDS
* The first cycle that reads a one sets each sampler's threshold, taken halfway between its input and the cycle
* before. The edge sampler decides 200 ps after the data sampler, a tenth of a cycle later on the ramp. The
* offset is the threshold at code 0 on the ramp of -30 to +30 mV in 40 cycles (1.5 mV a cycle), the residual
* the threshold at the codes found on a ramp of -6 to +6 mV in 16 cycles (0.75 mV a cycle).
alterparam ramp_on=1
set data_codes = ( 0 $found_d )
set edge_codes = ( 0 $found_e )
set spans = ( 0.06 0.012 )
set cycles = ( 40 16 )
set pass = 1
foreach name offset residual
  alterparam code_data=$data_codes[$pass]
  alterparam code_edge=$edge_codes[$pass]
  alterparam ramp_span=$spans[$pass]
  alterparam ramp_cycles=$cycles[$pass]
  reset
  let stop = 0.4e-9 + $period * ($cycles[$pass] + 0.8)
  tran 10p $&stop
  meas tran supply find v(vdd) at=1n
  let half = supply / 2
  let input = v(data_p) - v(data_n)
  set labels = ( $name edge_$name )
  set index = 1
  foreach sampler d e
    let decision = v($sampler) - v({$sampler}b)
    meas tran flip when decision=$&half rise=1
    let sample_time = $first_clock + floor((flip - $first_clock) / $period) * $period
    let previous_time = sample_time - $period
    meas tran input_one find input at=$&sample_time
    meas tran input_zero find input at=$&previous_time
    let threshold = (input_one + input_zero) / 2
    set {$name}_$sampler = $&threshold
    let threshold_mv = threshold * 1e3
    echo "$labels[$index]_mv = $&threshold_mv"
    let index = $index + 1
    set index = $&index
  end
  let pass = $pass + 1
  set pass = $&pass
end

* CLOCK TO OUTPUT
* Both trims back at code 0, so t_cq is the untrimmed sampler's.
alterparam code_data=0
alterparam code_edge=0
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
