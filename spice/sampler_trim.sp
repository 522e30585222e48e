TATREC detector slice, sampler offset trim range and step bench

* Both samplers take the same trim code, and a ramp over ramp_span differential in ramp_cycles cycles about
* shift finds each one's threshold at that code, as the sampler bench finds the untrimmed offset.
.param vcm=0.8 ramp_on=1 ramp_span=0.016 ramp_cycles=32 shift=0 code=0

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
* Half of the differential input on each side.
vcommon common 0 {vcm}
vramp_p ramp_p common pwl(0 {-ramp_span/4*ramp_on} 0.4n {-ramp_span/4*ramp_on}
+ {0.4n+2n*ramp_cycles} {ramp_span/4*ramp_on})
vramp_n common ramp_n pwl(0 {-ramp_span/4*ramp_on} 0.4n {-ramp_span/4*ramp_on}
+ {0.4n+2n*ramp_cycles} {ramp_span/4*ramp_on})
vshift_p data_p ramp_p {shift/2}
vshift_n ramp_n data_n {shift/2}
rsource_p data_p inp 200
rsource_n data_n inn 200
cw_inp inp 0 40f
cw_inn inn 0 40f

* TRIMS
xtrim_data data_cap0 data_cap1 data_cap2 data_cap3 data_cap4 data_cap5 data_cap0_b data_cap1_b data_cap2_b
+ data_cap3_b data_cap4_b data_cap5_b vdd 0 trim_lines code={code}
xtrim_edge edge_cap0 edge_cap1 edge_cap2 edge_cap3 edge_cap4 edge_cap5 edge_cap0_b edge_cap1_b edge_cap2_b
+ edge_cap3_b edge_cap4_b edge_cap5_b vdd 0 trim_lines code={code}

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

* THRESHOLDS
* Codes +1 and -1 on a ramp from -8 to +8 mV in 32 cycles (0.5 mV a cycle); codes +63 and -63 on ramps of
* 100 mV in 40 cycles (2.5 mV a cycle) centred on -70 and +70 mV. The first cycle that reads a one sets each
* sampler's threshold, halfway between its input and the cycle before.
set codes = ( 1 -1 63 -63 )
set spans = ( 0.016 0.016 0.1 0.1 )
set cycles = ( 32 32 40 40 )
set shifts = ( 0 0 -0.07 0.07 )
set names = ( plus_one minus_one plus_top minus_top )
set index = 1
foreach code $codes
  alterparam code=$code
  alterparam ramp_span=$spans[$index]
  alterparam ramp_cycles=$cycles[$index]
  alterparam shift=$shifts[$index]
  reset
  let stop = 0.4e-9 + $period * ($cycles[$index] + 1)
  tran 10p $&stop
  meas tran supply find v(vdd) at=1n
  let half = supply / 2
  meas tran first_clock when v(clk_d)=$&half rise=1
  let input = v(data_p) - v(data_n)
  foreach sampler d e
    let decision = v($sampler) - v({$sampler}b)
    meas tran flip when decision=$&half rise=1
    let sample_time = first_clock + floor((flip - first_clock) / $period) * $period
    let previous_time = sample_time - $period
    meas tran input_one find input at=$&sample_time
    meas tran input_zero find input at=$&previous_time
    let threshold = (input_one + input_zero) / 2
    set {$sampler}_$names[$index] = $&threshold
  end
  let index = $index + 1
  set index = $&index
end

* STEP AND RANGE
* The step is half the threshold's move from -1 to +1. The range is the smaller move from the middle of those
* two thresholds to the threshold at either end code. step_mv and range_mv are the worse of the two samplers.
let middle_d = ($d_plus_one + $d_minus_one) / 2
let middle_e = ($e_plus_one + $e_minus_one) / 2
let data_step_mv = ($d_minus_one - $d_plus_one) / 2 * 1e3
let edge_step_mv = ($e_minus_one - $e_plus_one) / 2 * 1e3
let data_up_mv = ($d_minus_top - middle_d) * 1e3
let data_down_mv = (middle_d - $d_plus_top) * 1e3
let edge_up_mv = ($e_minus_top - middle_e) * 1e3
let edge_down_mv = (middle_e - $e_plus_top) * 1e3
let data_range_mv = (data_up_mv + data_down_mv - abs(data_up_mv - data_down_mv)) / 2
let edge_range_mv = (edge_up_mv + edge_down_mv - abs(edge_up_mv - edge_down_mv)) / 2
let step_mv = (data_step_mv + edge_step_mv + abs(data_step_mv - edge_step_mv)) / 2
let range_mv = (data_range_mv + edge_range_mv - abs(data_range_mv - edge_range_mv)) / 2
echo "data_step_mv = $&data_step_mv"
echo "edge_step_mv = $&edge_step_mv"
echo "data_range_mv = $&data_range_mv"
echo "edge_range_mv = $&edge_range_mv"
echo "step_mv = $&step_mv"
echo "range_mv = $&range_mv"
.endc

.end
