tatrec retimer and word-clock divider, PRBS7 through both sampler delays

* Copy 100 sees a sampler clock-to-q of 100 ps and copy 400 one of 400 ps.

* RING PHASE
* Phase n crosses mid swing at 1 ns + n*200 ps and then every 2 ns.
.subckt ring_phase out100 out400 phase=0
vphase source 0 pulse(0 {vdd} {1n + 200p*phase - 20p} 40p 40p 960p 2n)
r100 source out100 100
r400 source out400 100
.ends

* SAMPLER OUTPUT PAIR
* Bit n of ones is the decision in ring cycle n. A one pulls outb low and a zero pulls out low, from tcq after the
* rising edge of the phase until 40 ps after it falls. Cycles are counted from 500 ps before the first edge, where
* both lines are high, and both stay high after the 28th pulse.
.func bit(word, n) {floor(word/pow(2, n)) - 2*floor(word/pow(2, n + 1))}

.subckt sampler_pair out outb phase=0 tcq=100p ones=0
.param start={1n + 200p*phase - 500p}
vrz rz 0 pulse({vdd} 0 {1n + 200p*phase + tcq - 20p} 40p 40p {1n - tcq} 2n 28)
btrue true 0 v = {vdd} - ({vdd} - v(rz))*(1 - bit({ones}, floor((time - {start})/2e-9)))
bbar bar 0 v = {vdd} - ({vdd} - v(rz))*bit({ones}, floor((time - {start})/2e-9))
rtrue true out 200
rbar bar outb 200
.ends

* SAMPLER OUTPUTS
* Slice i decides data on phase 2i and edge on phase 2i + 1. The words hold PRBS7 (x^7 + x^6 + 1, seed all ones)
* in time order, data bit 5n + i in bit n of the slice's data word, and the edge words run 64 bits further on.
.subckt sampler_outputs d0 db0 d1 db1 d2 db2 d3 db3 d4 db4 e0 eb0 e1 eb1 e2 eb2 e3 eb3 e4 eb4 tcq=100p
xd0 d0 db0 sampler_pair phase=0 tcq={tcq} ones=106893363
xd1 d1 db1 sampler_pair phase=2 tcq={tcq} ones=87854403
xd2 d2 db2 sampler_pair phase=4 tcq={tcq} ones=113720033
xd3 d3 db3 sampler_pair phase=6 tcq={tcq} ones=133656389
xd4 d4 db4 sampler_pair phase=8 tcq={tcq} ones=39889737
xe0 e0 eb0 sampler_pair phase=1 tcq={tcq} ones=123479562
xe1 e1 eb1 sampler_pair phase=3 tcq={tcq} ones=233353976
xe2 e2 eb2 sampler_pair phase=5 tcq={tcq} ones=90778084
xe3 e3 eb3 sampler_pair phase=7 tcq={tcq} ones=16987705
xe4 e4 eb4 sampler_pair phase=9 tcq={tcq} ones=148127675
.ends

* CONTROLLER INPUTS
.subckt controller_input in supply wp=0.6u wn=0.3u
xp out in supply supply sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
xn out in 0 0 sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
.ends

.subckt controller clk_word data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 edge8 edge9 supply
xclk_word clk_word supply controller_input wp=2u wn=1u
xdata0 data0 supply controller_input
xdata1 data1 supply controller_input
xdata2 data2 supply controller_input
xdata3 data3 supply controller_input
xdata4 data4 supply controller_input
xdata5 data5 supply controller_input
xdata6 data6 supply controller_input
xdata7 data7 supply controller_input
xdata8 data8 supply controller_input
xdata9 data9 supply controller_input
xedge0 edge0 supply controller_input
xedge1 edge1 supply controller_input
xedge2 edge2 supply controller_input
xedge3 edge3 supply controller_input
xedge4 edge4 supply controller_input
xedge5 edge5 supply controller_input
xedge6 edge6 supply controller_input
xedge7 edge7 supply controller_input
xedge8 edge8 supply controller_input
xedge9 edge9 supply controller_input
.ends

* SUPPLIES
vretimer_100 vdd_retimer_100 0 {vdd}
vdivider_100 vdd_divider_100 0 {vdd}
vretimer_400 vdd_retimer_400 0 {vdd}
vdivider_400 vdd_divider_400 0 {vdd}
vload vdd_load 0 {vdd}

* RING PHASES
xph0 ph0_100 ph0_400 ring_phase phase=0
xph1 ph1_100 ph1_400 ring_phase phase=1
xph2 ph2_100 ph2_400 ring_phase phase=2
xph3 ph3_100 ph3_400 ring_phase phase=3
xph4 ph4_100 ph4_400 ring_phase phase=4
xph5 ph5_100 ph5_400 ring_phase phase=5
xph6 ph6_100 ph6_400 ring_phase phase=6
xph7 ph7_100 ph7_400 ring_phase phase=7
xph8 ph8_100 ph8_400 ring_phase phase=8
xph9 ph9_100 ph9_400 ring_phase phase=9

* SAMPLERS
xsamplers_100 d0_100 db0_100 d1_100 db1_100 d2_100 db2_100 d3_100 db3_100 d4_100 db4_100
+ e0_100 eb0_100 e1_100 eb1_100 e2_100 eb2_100 e3_100 eb3_100 e4_100 eb4_100 sampler_outputs tcq=100p
xsamplers_400 d0_400 db0_400 d1_400 db1_400 d2_400 db2_400 d3_400 db3_400 d4_400 db4_400
+ e0_400 eb0_400 e1_400 eb1_400 e2_400 eb2_400 e3_400 eb3_400 e4_400 eb4_400 sampler_outputs tcq=400p

* DIVIDERS AND RETIMERS
xdivider_100 ph0_100 clk_word_100 vdd_divider_100 0 tatrec_div2
xretimer_100 d0_100 db0_100 d1_100 db1_100 d2_100 db2_100 d3_100 db3_100 d4_100 db4_100
+ e0_100 eb0_100 e1_100 eb1_100 e2_100 eb2_100 e3_100 eb3_100 e4_100 eb4_100
+ ph0_100 ph1_100 ph2_100 ph3_100 ph4_100 ph5_100 ph6_100 ph7_100 ph8_100 ph9_100 clk_word_100
+ data0_100 data1_100 data2_100 data3_100 data4_100 data5_100 data6_100 data7_100 data8_100 data9_100
+ edge0_100 edge1_100 edge2_100 edge3_100 edge4_100 edge5_100 edge6_100 edge7_100 edge8_100 edge9_100
+ vdd_retimer_100 0 tatrec_retimer

xdivider_400 ph0_400 clk_word_400 vdd_divider_400 0 tatrec_div2
xretimer_400 d0_400 db0_400 d1_400 db1_400 d2_400 db2_400 d3_400 db3_400 d4_400 db4_400
+ e0_400 eb0_400 e1_400 eb1_400 e2_400 eb2_400 e3_400 eb3_400 e4_400 eb4_400
+ ph0_400 ph1_400 ph2_400 ph3_400 ph4_400 ph5_400 ph6_400 ph7_400 ph8_400 ph9_400 clk_word_400
+ data0_400 data1_400 data2_400 data3_400 data4_400 data5_400 data6_400 data7_400 data8_400 data9_400
+ edge0_400 edge1_400 edge2_400 edge3_400 edge4_400 edge5_400 edge6_400 edge7_400 edge8_400 edge9_400
+ vdd_retimer_400 0 tatrec_retimer

* LOADS
* The controller's clock buffer on clk_word and one controller input on every output, on their own supply.
xcontroller_100 clk_word_100 data0_100 data1_100 data2_100 data3_100 data4_100 data5_100 data6_100 data7_100 data8_100
+ data9_100 edge0_100 edge1_100 edge2_100 edge3_100 edge4_100 edge5_100 edge6_100 edge7_100 edge8_100 edge9_100
+ vdd_load controller
xcontroller_400 clk_word_400 data0_400 data1_400 data2_400 data3_400 data4_400 data5_400 data6_400 data7_400 data8_400
+ data9_400 edge0_400 edge1_400 edge2_400 edge3_400 edge4_400 edge5_400 edge6_400 edge7_400 edge8_400 edge9_400
+ vdd_load controller

.control
set num_threads=1

* The run covers 28 ring cycles from the first ph0 edge at 1 ns, and 1 ns more.
tran 5p 58n

* BITS SENT
* The same PRBS7 as the sampler words, data bit k being sequence bit k and edge bit k sequence bit k + 64.
let sequence = vector(127)
let state = 127
let k = 0
while k lt 127
  let top = floor(state/64)
  let next = floor(state/32) - 2*top
  let sequence[k] = top
  let state = 2*state - 128*top + abs(top - next)
  let k = k + 1
end
let data_sent = vector(140)
let edge_sent = vector(140)
let k = 0
while k lt 140
  let data_sent[k] = sequence[k - 127*floor(k/127)]
  let edge_sent[k] = sequence[k + 64 - 127*floor((k + 64)/127)]
  let k = k + 1
end

* MID SWING
let missing = 0
let vmid = -1
meas tran vmid find v(vdd_load) at=1.0n
let vmid = vmid/2

* POWER
* Averaged over 12 word-clock periods after 8 ns of start-up.
let retimer_power_mw = 0
let div2_power_mw = 0
foreach c 100 400
  let current = 1
  meas tran current avg i(vretimer_{$c}) from=9n to=57n
  if current gt 0
    let missing = missing + 1
  end
  let power = -current*2*vmid*1000
  if power gt retimer_power_mw
    let retimer_power_mw = power
  end
  let current = 1
  meas tran current avg i(vdivider_{$c}) from=9n to=57n
  if current gt 0
    let missing = missing + 1
  end
  let power = -current*2*vmid*1000
  if power gt div2_power_mw
    let div2_power_mw = power
  end
end

* WORD CLOCK
let rise_a = -1
let rise_b = -1
let fall_a = -1
meas tran rise_a when v(clk_word_100)=$&vmid rise=3
meas tran fall_a when v(clk_word_100)=$&vmid fall=1 from=$&rise_a
meas tran rise_b when v(clk_word_100)=$&vmid rise=4
if (rise_a lt 0) or (fall_a lt 0) or (rise_b lt 0)
  let missing = missing + 1
end
let div2_duty_pct = 100*(fall_a - rise_a)/(rise_b - rise_a)
let div2_period_ns = (rise_b - rise_a)*1e9
let cycle_start = 1.0e-9 + 2e-9*floor((rise_a - 1.0e-9)/2e-9)
let div2_delay_ps = (rise_a - cycle_start)*1e12

* BIT COMPARISON
* The word at the clk_word edge after ph0 of ring cycle m holds cycle m-3 in bits 0 to 4 and cycle m-2 in bits 5 to 9.
let retimer_errors = 0
let retimer_words = 0
foreach c 100 400
  let word_clock = -1
  meas tran word_clock when v(clk_word_{$c})=$&vmid rise=1 from=6.9n
  if word_clock lt 0
    let missing = missing + 1
  end
  while word_clock + 2.2e-9 lt 58e-9
    let cycle = floor((word_clock - 1.0e-9)/2e-9)
    let sample_time = word_clock + 2e-9
    foreach n 0 1 2 3 4 5 6 7 8 9
      let index = 5*(cycle - 3) + $n
      foreach kind data edge
        let level = -10
        meas tran level find v({$kind}{$n}_{$c}) at=$&sample_time
        if level lt -5
          let missing = missing + 1
        end
        let got = level gt vmid
        let sent = {$kind}_sent[index]
        if got ne sent
          let retimer_errors = retimer_errors + 1
        end
      end
    end
    let retimer_words = retimer_words + 1
    let previous = word_clock
    if previous + 6.2e-9 lt 58e-9
      let word_clock = -1
      meas tran word_clock when v(clk_word_{$c})=$&vmid rise=1 from=$&sample_time
      if (word_clock lt 0) or (word_clock - previous gt 4.2e-9)
        let missing = missing + 1
        let word_clock = 58e-9
      end
    else
      let word_clock = 58e-9
    end
  end
end

* CAPTURE WINDOWS
* Setup is the time from the last change of a flop input to its clock edge, hold from that edge to the next change.
* Every bit has a first flop on a ring phase, d0 to d3 a second one on a later phase, then the word register on
* word_inverted and word_delayed, and the older word on word_delayed, whose period is 4 ns.
let retimer_setup_ps = 1e6
let retimer_hold_ps = 1e6
let retimer_clk_to_out_ps = 0

* ring phases of the flops, as in the retimer schematic
set tags = ( d0 e0 d1 e1 d2 e2 d3 e3 d4 e4 )
set first_phase = ( 8 8 9 0 1 2 3 5 5 6 )
set second_phase = ( 5 5 6 6 7 7 7 )

foreach c 100 400
  set inputs = ( )
  set clocks = ( )
  set periods = ( )
  foreach k 1 2 3 4 5 6 7 8 9 10
    set tag = $tags[$k]
    set phase = $first_phase[$k]
    set inputs = ( $inputs xretimer_{$c}.held_{$tag} )
    set clocks = ( $clocks ph{$phase}_{$c} )
    set periods = ( $periods 2e-9 )
    set final = first_{$tag}
    if $k le $#second_phase
      set phase = $second_phase[$k]
      set inputs = ( $inputs xretimer_{$c}.first_{$tag} )
      set clocks = ( $clocks ph{$phase}_{$c} )
      set periods = ( $periods 2e-9 )
      set final = second_{$tag}
    end
    set inputs = ( $inputs xretimer_{$c}.{$final} xretimer_{$c}.{$final} xretimer_{$c}.older_{$tag} )
    set clocks = ( $clocks xretimer_{$c}.word_inverted xretimer_{$c}.word_delayed xretimer_{$c}.word_delayed )
    set periods = ( $periods 2e-9 2e-9 4e-9 )
  end

  let row = 1
  while row le $#inputs
    set row = "$&row"
    let period = $periods[$row]
    let clock_edge = -1
    meas tran clock_edge when v($clocks[$row])=$&vmid rise=last
    if clock_edge lt 0
      let missing = missing + 1
    end
    foreach direction rise fall
      let change = -1
      meas tran change when v($inputs[$row])=$&vmid $direction=last
      if change lt 0
        let missing = missing + 1
      end
      let offset = clock_edge - change
      let setup = offset - period*floor(offset/period)
      let hold = period - setup
      if setup lt retimer_setup_ps/1e12
        let retimer_setup_ps = setup*1e12
      end
      if hold lt retimer_hold_ps/1e12
        let retimer_hold_ps = hold*1e12
      end
    end
    let row = row + 1
  end

  * output change after clk_word
  let clock_edge = -1
  meas tran clock_edge when v(clk_word_{$c})=$&vmid rise=last
  foreach kind data edge
    foreach n 0 1 2 3 4 5 6 7 8 9
      foreach direction rise fall
        let change = -1
        meas tran change when v({$kind}{$n}_{$c})=$&vmid $direction=last
        if (change lt 0) or (clock_edge lt 0)
          let missing = missing + 1
        end
        let offset = change - clock_edge
        let delay = offset - 4e-9*floor(offset/4e-9)
        if delay*1e12 gt retimer_clk_to_out_ps
          let retimer_clk_to_out_ps = delay*1e12
        end
      end
    end
  end
end

* FIGURES
if missing gt 0
  echo "retimer bench: $&missing measures found no event"
  quit 1
end
echo "retimer_errors = $&retimer_errors"
echo "retimer_words = $&retimer_words"
echo "retimer_power_mw = $&retimer_power_mw"
echo "retimer_setup_ps = $&retimer_setup_ps"
echo "retimer_hold_ps = $&retimer_hold_ps"
echo "retimer_clk_to_out_ps = $&retimer_clk_to_out_ps"
echo "div2_power_mw = $&div2_power_mw"
echo "div2_duty_pct = $&div2_duty_pct"
echo "div2_period_ns = $&div2_period_ns"
echo "div2_delay_ps = $&div2_delay_ps"
.endc

.end
