TATREC ring frequency at the end codes and mid-code, phases loaded by the clock inputs

.include spice/tatrec_clocking.sp
.include spice/ring_fixture.sp
.include spice/phase_load_caps.sp
.include spice/code_sources.sp

* CODES
* The control block steps coarse and fine, and code_bits turns them into the DAC's bits.
.param coarse=64 fine=32

* CONVERGENCE
* The steered DAC's operating point can fail to converge at some codes (every gmin and source step fails), so
* every node gets 1 Tohm to ground, far below any current that the ring or DAC draws.
.option rshunt=1e12

* SUPPLIES
vdd vdd 0 {vdd}
vclocking vdd_clocking 0 {vdd}
vhalf half 0 {vdd/2}

* CODE BITS
vcoarse_code coarse_code 0 {coarse}
vfine_code fine_code 0 {fine}
xcodes coarse_code fine_code coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 fine0 fine1 fine2 fine3
+ fine4 fine5 0 code_bits

* ENABLES AND PUMP
* The pump is enabled with no votes.
vring_en ring_en_drive 0 pwl(0 0 0.5n 0 0.55n {vdd})
rring_en ring_en_drive ring_en 200
vcp_en cp_en_drive 0 {vdd}
rcp_en cp_en_drive cp_en 200
vidle idle 0 0
rup0 idle up0 200
rup1 idle up1 200
rup2 idle up2 200
rup3 idle up3 200
rup4 idle up4 200
rdn0 idle dn0 200
rdn1 idle dn1 200
rdn2 idle dn2 200
rdn3 idle dn3 200
rdn4 idle dn4 200

* RING BLOCK
xring coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 fine0 fine1 fine2 fine3 fine4 fine5
+ up0 up1 up2 up3 up4 dn0 dn1 dn2 dn3 dn4 cp_en ring_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9
+ clk_word vdd_clocking vdd 0 ring_fixture
xload ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 0 phase_caps

.control
set num_threads=1

* CASES
* The mid-code case runs first, in a window long enough for the slowest crossed corner. The other windows are
* sized for a ring at 500 MHz mid-code and stretched by the measured mid-code period when the ring is slower.
* Frequency is read from the listed first and last rises of ph0 at vdd/2.
set names = ( mid lo hi )
compose coarses values 64 0 127
compose fines values 32 0 63
compose windows values 23e-9 24e-9 10e-9
compose first_rises values 2 2 2
compose last_rises values 6 6 6

* Vectors made before the first run outlive every run. Figures that later runs need (f_mid, f_lo, f_hi)
* are carried in variables.
let stretch = 1
let window = 0
let k = 0

foreach name $names
  let code = coarses[k]
  alterparam coarse = $&code
  let code = fines[k]
  alterparam fine = $&code
  let window = windows[k]*stretch
  reset
  tran 20p $&window

  let first = first_rises[k]
  let last = last_rises[k]
  meas tran ta_$name when v(ph0)=v(half) rise=$&first
  meas tran tb_$name when v(ph0)=v(half) rise=$&last
  let frequency = (last - first)/(tb_$name - ta_$name)/1e6
  set f_$name = $&frequency

* MID CODE, PHASE SPACING AND POWER
* Phase n must rise n tenths of a period after ta_mid, and the worst deviation is printed.
  if k = 0
    meas tran imid avg i(vclocking) from=$&ta_mid to=$&tb_mid
    let period = (tb_mid - ta_mid)/(last - first)
    meas tran tc_mid when v(ph0)=v(half) rise=7
    let worst = 0
    foreach n 1 2 3 4 5 6 7 8 9
      meas tran tp$n when v(ph$n)=v(half) rise=1 td=$&ta_mid
      let deviation = abs(tp$n - ta_mid - $n*period/10)
      if deviation > worst
        let worst = deviation
      end
    end
    let phase_err_ps = worst*1e12
    let clocking_mw = -imid*v(vdd_clocking)[0]*1e3
    echo "fmid_mhz = $f_mid"
    echo "phase_err_ps = $&phase_err_ps"
    echo "clocking_mw = $&clocking_mw"
    let stretch = 500/frequency
    if stretch < 1
      let stretch = 1
    end
  end
  let k = k + 1
end

* END CODES
echo "fmin_mhz = $f_lo"
echo "fmax_mhz = $f_hi"

* COARSE STEP NEAR 500 MHZ
* Read from a power law in DAC units through the mid-code and the end code on the side of 500 MHz, so that each
* corner gives the step where its own lock code lies. A code holds 768 + 16*coarse + fine units (dac_units and
* COARSE_UNITS in model/ring.py).
let units_lo = 768
let units_mid = 1824
let units_hi = 2863
let slope_low = ln($f_mid/$f_lo)/ln(units_mid/units_lo)
let slope_high = ln($f_hi/$f_mid)/ln(units_hi/units_mid)
let slope = slope_high
if $f_mid > 500
  let slope = slope_low
end
let units_500 = units_mid*exp(ln(500/$f_mid)/slope)
let coarse_step_500_pct = 100*slope*16/units_500
echo "coarse_step_500_pct = $&coarse_step_500_pct"
.endc

.end
