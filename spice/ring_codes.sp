TATREC ring recentring steps, coarse step and pump, phases loaded by the clock inputs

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

* ENABLES AND PUMP INPUTS
* Unit 0 gets one 400 ps pulse at up_at or dn_at and is held on again from up_hold or dn_hold.
vring_en ring_en_drive 0 pwl(0 0 0.5n 0 0.55n {vdd})
rring_en ring_en_drive ring_en 200
vcp_en cp_en_drive 0 {vdd}
rcp_en cp_en_drive cp_en 200
.param up_at=100n dn_at=100n up_hold=200n dn_hold=200n
vup up_drive 0 pwl(0 0 {up_at} 0 {up_at+50p} {vdd} {up_at+400p} {vdd} {up_at+450p} 0 {up_hold} 0 {up_hold+50p} {vdd})
rup0 up_drive up0 200
vdn dn_drive 0 pwl(0 0 {dn_at} 0 {dn_at+50p} {vdd} {dn_at+400p} {vdd} {dn_at+450p} 0 {dn_hold} 0 {dn_hold+50p} {vdd})
rdn0 dn_drive dn0 200
vidle idle 0 0
rup1 idle up1 200
rup2 idle up2 200
rup3 idle up3 200
rup4 idle up4 200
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
* Frequency is read from the listed first and last rises of ph0 at vdd/2. Each recentring pair (a, b) keeps the
* total code 16*coarse + fine, and b has the next coarse code.
set names = ( mid c32a c32b c64a c64b c96a c96b )
compose coarses values 64 32 33 64 65 96 97
compose fines values 32 40 24 40 24 40 24
compose windows values 23e-9 16e-9 16e-9 12.5e-9 12.5e-9 10.5e-9 10.5e-9
compose first_rises values 2 2 2 2 2 2 2
compose last_rises values 6 6 6 6 6 6 6

* Vectors made before the first run outlive every run. Figures that later runs need (tc_mid and the frequencies
* f_NAME) are carried in variables.
let stretch = 1
let window = 0
let k = 0
let pulse_at = 0
let hold_at = 0
let held = 0
let sign = 1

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
    set tc_mid = $&tc_mid
    let stretch = 500/frequency
    if stretch < 1
      let stretch = 1
    end
  end
  let k = k + 1
end

* PUMP UNIT AT MID CODE
* The pulse moves the seventh rise of ph0 against the mid-code run, and the held unit moves the frequency. The DN
* figures are negated, so that both directions read positive.
alterparam coarse = 64
alterparam fine = 32
let pulse_at = 5e-9*stretch
let hold_at = 14e-9*stretch
let held = 15e-9*stretch
let window = 21.5e-9*stretch
foreach tag up dn
  alterparam {$tag}_at = $&pulse_at
  alterparam {$tag}_hold = $&hold_at
  reset
  tran 20p $&window
  meas tran tc_$tag when v(ph0)=v(half) rise=7
  meas tran th_$tag when v(ph0)=v(half) rise=1 td=$&held
  meas tran ti_$tag when v(ph0)=v(half) rise=3 td=$&held
  let shift = sign*($tc_mid - tc_$tag)*1e12
  let step = sign*100*(2/(ti_$tag - th_$tag)/1e6 - $f_mid)/$f_mid
  echo "cp_{$tag}_ps = $&shift"
  echo "pump_{$tag}_pct = $&step"
  alterparam {$tag}_at = 100n
  alterparam {$tag}_hold = 200n
  let sign = -1
end

* RECENTRING STEPS AND COARSE LSB
let recentre_pct_c32 = 100*($f_c32b - $f_c32a)/$f_c32a
let recentre_pct_c64 = 100*($f_c64b - $f_c64a)/$f_c64a
let recentre_pct_c96 = 100*($f_c96b - $f_c96a)/$f_c96a
let fcoarse_lsb_pct = 200*($f_c64a - $f_mid)/$f_mid
echo "recentre_pct_c32 = $&recentre_pct_c32"
echo "recentre_pct_c64 = $&recentre_pct_c64"
echo "recentre_pct_c96 = $&recentre_pct_c96"
echo "fcoarse_lsb_pct = $&fcoarse_lsb_pct"
.endc

.end
