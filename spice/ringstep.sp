TATREC ring block with its codes changed while it runs

.include spice/tatrec_clocking.sp
.include spice/ring_fixture.sp
.include spice/phase_load_caps.sp

* CODES AND CHANGE TIMES
* Each case holds (c0, f0) at its operating point, changes to (c1, f1) at t1 and to (c2, f2) at t2. The control
* block sets t1 and t2 from the ring's own period.
.param c0=63 f0=57 c1=64 f1=41 c2=64 f2=40
.param t1=100n t2=200n edge=50p
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

* CONVERGENCE
* The steered DAC's operating point can fail to converge at some codes (every gmin and source step fails), so
* every node gets 1 Tohm to ground, far below any current that the ring or DAC draws.
.option rshunt=1e12

* SUPPLIES
vsupply vdd 0 {vdd}
vclocking vdd_clocking 0 {vdd}
vhalf half 0 {vdd/2}

* CODE BITS
* Every bit of a change moves on the same edge, through 200 ohm as from the controller's flops.
vcoarse0 coarse0_drive 0 pwl(0 {vdd*bit(c0,1)} {t1} {vdd*bit(c0,1)} {t1+edge} {vdd*bit(c1,1)} {t2} {vdd*bit(c1,1)} {t2+edge} {vdd*bit(c2,1)})
rcoarse0 coarse0_drive coarse0 200
vcoarse1 coarse1_drive 0 pwl(0 {vdd*bit(c0,2)} {t1} {vdd*bit(c0,2)} {t1+edge} {vdd*bit(c1,2)} {t2} {vdd*bit(c1,2)} {t2+edge} {vdd*bit(c2,2)})
rcoarse1 coarse1_drive coarse1 200
vcoarse2 coarse2_drive 0 pwl(0 {vdd*bit(c0,4)} {t1} {vdd*bit(c0,4)} {t1+edge} {vdd*bit(c1,4)} {t2} {vdd*bit(c1,4)} {t2+edge} {vdd*bit(c2,4)})
rcoarse2 coarse2_drive coarse2 200
vcoarse3 coarse3_drive 0 pwl(0 {vdd*bit(c0,8)} {t1} {vdd*bit(c0,8)} {t1+edge} {vdd*bit(c1,8)} {t2} {vdd*bit(c1,8)} {t2+edge} {vdd*bit(c2,8)})
rcoarse3 coarse3_drive coarse3 200
vcoarse4 coarse4_drive 0 pwl(0 {vdd*bit(c0,16)} {t1} {vdd*bit(c0,16)} {t1+edge} {vdd*bit(c1,16)} {t2} {vdd*bit(c1,16)} {t2+edge} {vdd*bit(c2,16)})
rcoarse4 coarse4_drive coarse4 200
vcoarse5 coarse5_drive 0 pwl(0 {vdd*bit(c0,32)} {t1} {vdd*bit(c0,32)} {t1+edge} {vdd*bit(c1,32)} {t2} {vdd*bit(c1,32)} {t2+edge} {vdd*bit(c2,32)})
rcoarse5 coarse5_drive coarse5 200
vcoarse6 coarse6_drive 0 pwl(0 {vdd*bit(c0,64)} {t1} {vdd*bit(c0,64)} {t1+edge} {vdd*bit(c1,64)} {t2} {vdd*bit(c1,64)} {t2+edge} {vdd*bit(c2,64)})
rcoarse6 coarse6_drive coarse6 200
vfine0 fine0_drive 0 pwl(0 {vdd*bit(f0,1)} {t1} {vdd*bit(f0,1)} {t1+edge} {vdd*bit(f1,1)} {t2} {vdd*bit(f1,1)} {t2+edge} {vdd*bit(f2,1)})
rfine0 fine0_drive fine0 200
vfine1 fine1_drive 0 pwl(0 {vdd*bit(f0,2)} {t1} {vdd*bit(f0,2)} {t1+edge} {vdd*bit(f1,2)} {t2} {vdd*bit(f1,2)} {t2+edge} {vdd*bit(f2,2)})
rfine1 fine1_drive fine1 200
vfine2 fine2_drive 0 pwl(0 {vdd*bit(f0,4)} {t1} {vdd*bit(f0,4)} {t1+edge} {vdd*bit(f1,4)} {t2} {vdd*bit(f1,4)} {t2+edge} {vdd*bit(f2,4)})
rfine2 fine2_drive fine2 200
vfine3 fine3_drive 0 pwl(0 {vdd*bit(f0,8)} {t1} {vdd*bit(f0,8)} {t1+edge} {vdd*bit(f1,8)} {t2} {vdd*bit(f1,8)} {t2+edge} {vdd*bit(f2,8)})
rfine3 fine3_drive fine3 200
vfine4 fine4_drive 0 pwl(0 {vdd*bit(f0,16)} {t1} {vdd*bit(f0,16)} {t1+edge} {vdd*bit(f1,16)} {t2} {vdd*bit(f1,16)} {t2+edge} {vdd*bit(f2,16)})
rfine4 fine4_drive fine4 200
vfine5 fine5_drive 0 pwl(0 {vdd*bit(f0,32)} {t1} {vdd*bit(f0,32)} {t1+edge} {vdd*bit(f1,32)} {t2} {vdd*bit(f1,32)} {t2+edge} {vdd*bit(f2,32)})
rfine5 fine5_drive fine5 200

* ENABLES AND PUMP
* The pump is enabled with no votes, as in FINE between pulses.
vring_en ring_en_drive 0 pwl(0 0 0.5n 0 0.55n {vdd})
rring_en ring_en_drive ring_en 200
vcp_en cp_en_drive 0 {vdd}
rcp_en cp_en_drive cp_en 200
vvotes votes 0 0
rup0 votes up0 200
rup1 votes up1 200
rup2 votes up2 200
rup3 votes up3 200
rup4 votes up4 200
rdn0 votes dn0 200
rdn1 votes dn1 200
rdn2 votes dn2 200
rdn3 votes dn3 200
rdn4 votes dn4 200

* RING BLOCK
xring coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 fine0 fine1 fine2 fine3 fine4 fine5
+ up0 up1 up2 up3 up4 dn0 dn1 dn2 dn3 dn4 cp_en ring_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9
+ clk_word vdd_clocking vdd 0 ring_fixture
xload ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 0 phase_caps

.control
set num_threads=1

* CASES
* A case with one change keeps its second code to the end. Every recentring keeps the total code 16 c + f.
set first = ( recentre_15_16 recentre_16_15 recentre_31_32 recentre_32_31 recentre_47_48 recentre_48_47 recentre_63_64 recentre_64_63 carry_31_32 recentre_79_80 recentre_80_79 recentre_95_96 recentre_96_95 recentre_111_112 recentre_112_111 )
set second = ( none none none none none none fine_41_40 carry_23_24 carry_32_31 none none none none none none )
compose c0s values 15 16 31 32 47 48 63 64 65 79 80 95 96 111 112
compose f0s values 57 7 57 7 57 7 57 7 31 57 7 57 7 57 7
compose c1s values 16 15 32 31 48 47 64 63 65 80 79 96 95 112 111
compose f1s values 41 23 41 23 41 23 41 23 32 41 23 41 23 41 23
compose c2s values 16 15 32 31 48 47 64 63 65 80 79 96 95 112 111
compose f2s values 41 23 41 23 41 23 40 24 31 41 23 41 23 41 23
compose twice values 0 0 0 0 0 0 1 1 1 0 0 0 0 0 0

* SLOWEST AND FASTEST CASES
* Every vector that outlives a run is made before the first one.
let skip = 0
let worst = 0
let missed = 0
let double = 0
let code = 0
let share = 0
let rise3 = 0
let period = 0
let change1 = 0
let change2 = 0
let finish = 0
let slow_rise3 = 0
let slow_period = 0
let fast_rise3 = 0
let fast_period = 0
let codes = 16*c0s + f0s
let slowest = 0
let fastest = 0
let k = 0
foreach name $first
  if codes[k] < codes[slowest]
    let slowest = k
  end
  if codes[k] > codes[fastest]
    let fastest = k
  end
  let k = k + 1
end

* RING PERIOD
* The first codes of the slowest and fastest cases run alone. Each case's third rising edge of ph0 and its period
* are interpolated between the two on a straight line in 1/t over the total code. The ring's frequency is concave
* in the DAC current, so the line never places an edge earlier than the ring does. With 15 % added to the period,
* a slow corner still has three settled rising edges on each side of a change.
let c = c0s[slowest]
let f = f0s[slowest]
alterparam c0 = $&c
alterparam f0 = $&f
reset
tran 20p 14n
let probe2 = -1
let probe3 = -1
meas tran probe2 when v(ph0)=v(half) rise=2
meas tran probe3 when v(ph0)=v(half) rise=3
if probe2 < 0 | probe3 < 0
  echo "ringstep: no ring period at ($&c, $&f), windows left at 3.1 ns periods"
  let slow_rise3 = 7.3n
  let slow_period = 3.1n
else
  let slow_rise3 = probe3
  let slow_period = probe3 - probe2
end
let c = c0s[fastest]
let f = f0s[fastest]
alterparam c0 = $&c
alterparam f0 = $&f
reset
tran 20p 9.5n
let probe2 = -1
let probe3 = -1
meas tran probe2 when v(ph0)=v(half) rise=2
meas tran probe3 when v(ph0)=v(half) rise=3
if probe2 < 0 | probe3 < 0
  echo "ringstep: no ring period at ($&c, $&f), windows left at 1.7 ns periods"
  let fast_rise3 = 4.3n
  let fast_period = 1.7n
else
  let fast_rise3 = probe3
  let fast_period = probe3 - probe2
end

* CASE RUNS
* ctl takes up to 2.5 ns to settle after a recentring at ss, and an edge inside that time bends the fit by up to
* 15 ps. Edges within one period and 1 ns after a change are therefore left out.
let k = 0
foreach name $first
  let c0 = c0s[k]
  let f0 = f0s[k]
  let c1 = c1s[k]
  let f1 = f1s[k]
  let c2 = c2s[k]
  let f2 = f2s[k]
  let double = twice[k]
  let code = codes[k]
  let share = (code - codes[slowest])/(codes[fastest] - codes[slowest])
  let rise3 = 1/(1/slow_rise3 + share*(1/fast_rise3 - 1/slow_rise3))
  let period = 1.15/(1/slow_period + share*(1/fast_period - 1/slow_period))
  let skip = period + 1n
  let change1 = rise3 + 0.3*period
  let change2 = change1 + skip + 3*period + 0.3n
  let finish = change2 + skip + 3*period + 0.3n
  alterparam c0 = $&c0
  alterparam f0 = $&f0
  alterparam c1 = $&c1
  alterparam f1 = $&f1
  alterparam c2 = $&c2
  alterparam f2 = $&f2
  alterparam t1 = $&change1
  alterparam t2 = $&change2
  reset
  if double > 0
    tran 20p $&finish
  else
    tran 20p $&change2
  end

* EDGES
* meas reads a crossing up to 20 ps early when td falls just ahead of it, so each window after a change is
* measured again from a quarter period before its first edge.
  let b1 = -1
  let b2 = -1
  let a1 = -1
  let a2 = -1
  let a3 = -1
  meas tran b1 when v(ph0)=v(half) rise=2
  meas tran b2 when v(ph0)=v(half) rise=3
  let from = change1 + skip
  meas tran a1 when v(ph0)=v(half) rise=1 td=$&from
  if a1 > 0
    let from = a1 - 0.25*period
    meas tran a1 when v(ph0)=v(half) rise=1 td=$&from
  end
  meas tran a2 when v(ph0)=v(half) rise=2 td=$&from
  meas tran a3 when v(ph0)=v(half) rise=3 td=$&from

* FIRST CHANGE
* The step is the before line's time at the change less the after line's time at the same fractional edge.
  if b1 < 0 | b2 < 0 | a1 < 0 | a2 < 0 | a3 < 0 | b2 > change1
    echo "ringstep: $name has no settled edges around its change"
    let missed = missed + 1
  else
    let period_before = b2 - b1
    let period_after = (a3 - a1)/2
    let edges = floor((a1 - b2)/period_before + 0.5)
    let index = (change1 - b2)/period_before
    let step = (change1 - (a1 + (index - edges)*period_after))*1e12
    echo "step_{$name}_ps = $&step"
    if abs(step) > worst
      let worst = abs(step)
    end
  end

* SECOND CHANGE
  if double > 0
    let position = k + 1
    set other = $second[$&position]
    let d1 = -1
    let d2 = -1
    let d3 = -1
    let from = change2 + skip
    meas tran d1 when v(ph0)=v(half) rise=1 td=$&from
    if d1 > 0
      let from = d1 - 0.25*period
      meas tran d1 when v(ph0)=v(half) rise=1 td=$&from
    end
    meas tran d2 when v(ph0)=v(half) rise=2 td=$&from
    meas tran d3 when v(ph0)=v(half) rise=3 td=$&from
    if d1 < 0 | d2 < 0 | d3 < 0 | a1 < 0 | a3 < 0 | a3 > change2
      echo "ringstep: $other has no settled edges around its change"
      let missed = missed + 1
    else
      let period_before = (a3 - a1)/2
      let period_after = (d3 - d1)/2
      let edges = floor((d1 - a3)/period_before + 0.5)
      let index = (change2 - a3)/period_before
      let step = (change2 - (d1 + (index - edges)*period_after))*1e12
      echo "step_{$other}_ps = $&step"
      if abs(step) > worst
        let worst = abs(step)
      end
    end
  end
  let k = k + 1
end

* WORST CHANGE
* A missed edge withholds the figure, so that the row fails rather than pass on a stale value.
if missed > 0
  echo "ringstep: $&missed changes could not be measured, worst_step_ps withheld"
else
  echo "worst_step_ps = $&worst"
end
.endc

.end
