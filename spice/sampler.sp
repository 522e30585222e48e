TATREC detector slice, sampler offset and clock-to-output bench

* The ramp runs from -30 mV to +30 mV differential over 40 cycles, 1.5 mV a cycle.
.param vcm=0.8 ramp_on=1 step_on=0 trim=0

.include spice/slice_fixture.sp

* SUPPLIES
vsupply vdd 0 {vdd}

* CLOCKS
* Each source drives an inverter stage, so the sources run inverted.
vclock_d clock_d_drive 0 pulse({vdd} 0 0.96n 40p 40p 960p 2n)
vclock_e clock_e_drive 0 pulse({vdd} 0 1.16n 40p 40p 960p 2n)
rclock_d clock_d_drive clock_d_in 100
rclock_e clock_e_drive clock_e_in 100
xclock_d clock_d_in clk_d vdd 0 clock_driver
xclock_e clock_e_in clk_e vdd 0 clock_driver

* INPUT
* Half of the differential input on each side.
* The steps are 20 mV and 6 mV either way about the offset found on the ramp.
vcommon common 0 {vcm}
vramp_p ramp_p common pwl(0 {-0.015*ramp_on} 0.4n {-0.015*ramp_on} 80.4n {0.015*ramp_on}) 
vramp_n common ramp_n pwl(0 {-0.015*ramp_on} 0.4n {-0.015*ramp_on} 80.4n {0.015*ramp_on})
vstep_p data_p ramp_p pwl(0 {trim/2+0.01*step_on} 2.4n {trim/2+0.01*step_on} 2.44n {trim/2-0.01*step_on}
+ 4.4n {trim/2-0.01*step_on} 4.44n {trim/2+0.003*step_on} 6.4n {trim/2+0.003*step_on} 6.44n {trim/2-0.003*step_on})
vstep_n ramp_n data_n pwl(0 {trim/2+0.01*step_on} 2.4n {trim/2+0.01*step_on} 2.44n {trim/2-0.01*step_on}
+ 4.4n {trim/2-0.01*step_on} 4.44n {trim/2+0.003*step_on} 6.4n {trim/2+0.003*step_on} 6.44n {trim/2-0.003*step_on})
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
* OFFSET
* The first cycle that reads a one sets the offset, taken halfway between its input and the cycle before.
tran 10p 82n
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran first_clock when v(clk_d)=$&half rise=1
let decision = v(d) - v(db)
let input = v(data_p) - v(data_n)
meas tran flip when decision=$&half rise=1
let period = 2e-9
let cycle = floor((flip - first_clock) / period)
let sample_time = first_clock + cycle * period
let previous_time = sample_time - period
meas tran input_one find input at=$&sample_time
meas tran input_zero find input at=$&previous_time
let offset = (input_one + input_zero) / 2
let offset_mv = offset * 1e3
echo "offset_mv = $&offset_mv"

* CLOCK TO OUTPUT
alterparam ramp_on=0
alterparam step_on=1
alterparam trim=$&offset
reset
tran 10p 10n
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
.endc

.end
