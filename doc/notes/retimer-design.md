# Retimer and word-clock divider

The retimer turns the ten return-to-zero sampler outputs into a 10-bit data word and a 10-bit edge word at 250 MHz. Every sampler first feeds its own SR latch, which holds the decision through the precharge half of its clock. The held level is then moved by positive-edge TSPC flops, one ring phase at a time, until all ten samples sit on ph5, ph6 or ph7 of the following ring cycle. From there a half-word bank on the falling edge of clk_word keeps one ring cycle's samples for another cycle, and the output bank on the rising edge of clk_word loads both halves at once.

tatrec_div2 is a single TSPC stage on ph0 whose input is taken from its own buffered output, so it toggles on every rising edge of ph0. It has no reset, so the pairing of ring cycles into words is arbitrary at power-up. Either pairing gives ten consecutive UI.

## Cells

| Cell | Contents | Transistors |
|---|---|---|
| tatrec_retimer_latch | cross-coupled NAND pair, set_n = db (or eb), reset_n = d (or e) | 8 |
| tatrec_retimer_flop | positive-edge TSPC flop with a static output inverter | 11 |
| tatrec_retimer | 10 latches, 47 flops, two-inverter word-clock buffer | 601 |
| tatrec_div2 | TSPC stage and two-inverter output driver | 13 |

A sampler that decides one pulls db low, which sets the latch. With both sampler outputs high the latch holds. The TSPC node behind the output inverter floats while the clock is low (1 ns at 500 MHz, 2 ns at 250 MHz), and the ss runs at 110 C lose no bit to it.

## Ports

| Port | Direction | Description |
|---|---|---|
| d0, db0 .. d4, db4 | in | data sampler outputs, both high in precharge |
| e0, eb0 .. e4, eb4 | in | edge sampler outputs, both high in precharge |
| ph0 .. ph9 | in | ring phases, ph<n> rising at n x 200 ps |
| clk_word | in | 250 MHz word clock from tatrec_div2 |
| data0 .. data9 | out | data samples, data0 first in time |
| edge0 .. edge9 | out | edge<k> is the edge sample that follows data<k> |
| vdd, vss | supply | |

tatrec_div2 has clk (ph0), clk_word, vdd and vss. Its output driver is sized for the retimer input, one controller input and a 40 fF wire estimate.

## Capture phases

Each step is counted in phases from the clock edge before it in the path, which for the latch is the sampler's own clock. A step of s phases leaves a window of about 200 s ps before the capture edge and 200 (10 - s) ps after it, less the delay of the stage in front.

| Sampler | Fires on | Latch captured on (steps) | Second capture on (steps) | Final source |
|---|---|---|---|---|
| d0 | ph0 | ph8 (8) | ph5 (7) | ph5 |
| e0 | ph1 | ph8 (7) | ph5 (7) | ph5 |
| d1 | ph2 | ph9 (7) | ph6 (7) | ph6 |
| e1 | ph3 | ph0 (7) | ph6 (6) | ph6 |
| d2 | ph4 | ph1 (7) | ph7 (6) | ph7 |
| e2 | ph5 | ph2 (7) | ph7 (5) | ph7 |
| d3 | ph6 | ph3 (7) | ph7 (4) | ph7 |
| e3 | ph7 | ph5 (8) | none | ph5 |
| d4 | ph8 | ph5 (7) | none | ph5 |
| e4 | ph9 | ph6 (7) | none | ph6 |

The final sources all change between ph5 and ph7, about 1 ns ahead of the rising edge of clk_word as buffered inside the retimer (about 390 ps after ph0 at tt and 540 ps at ss). The half-word bank samples them on the falling edge of clk_word, which comes after ph0 of the other ring cycle.

Note that d0 and e3 are captured 8 phases after their sampler fires. Their hold window is the shortest in the block and shrinks with the sampler's clock-to-q, so it is measured at t_cq = 100 ps.

## Latency

A sample from ring cycle n reaches the outputs at one of two clk_word edges, depending on how cycles pair into words:

- In data5 .. data9 and edge5 .. edge9, after the clk_word edge that follows ph0 of cycle n + 2. This is 4.0 ns minus 200 ps per phase index after the sampler's clock edge, plus the divider delay.
- In data0 .. data4 and edge0 .. edge4, after the clk_word edge that follows ph0 of cycle n + 3, which is 2 ns later.

So a word loaded after ph0 of cycle m holds cycle m - 3 in bits 0 to 4 and cycle m - 2 in bits 5 to 9. The bench checks exactly this. For sampler d0 the latency is 4.2 ns or 6.2 ns at tt (divider delay 0.2 ns), and for e4 it is 2.4 ns or 4.4 ns.

## Bench

spice/retimer.sp drives two copies of the retimer and the divider, one with sampler outputs falling 100 ps after their clock and one with 400 ps. Every ring phase is a 40 ps edge pulse behind 100 ohm. Each sampler line is a pulse source behind 200 ohm, switched by the sampler's bits, which falls for its decision and returns high 40 ps after its clock falls. The bits are PRBS7 over 28 ring cycles, edge bits taken 64 bits further along the same sequence. Every output and clk_word is loaded with an inverter on a separate supply.

The deck compares every output bit at 2 ns after each clk_word rising edge, from the word holding ring cycle 0 onwards, and quits with an error if any measure finds no event.

| Figure | Meaning |
|---|---|
| retimer_errors | output bits that differ from the bits sent, both copies |
| retimer_words | words compared, both copies |
| retimer_power_mw | retimer supply, the larger of the two copies, over 12 words |
| retimer_setup_ps | shortest time from a flop input's last change to its clock edge, every internal capture |
| retimer_hold_ps | shortest time from a clock edge to the next change of that flop's input |
| retimer_clk_to_out_ps | latest output change after the clk_word rising edge |
| div2_power_mw | divider supply |
| div2_duty_pct, div2_period_ns | clk_word high time and period |
| div2_delay_ps | ph0 to clk_word, both at mid-swing |

The setup and hold figures are windows at the flop inputs. They do not subtract the flop's own requirement. A scratch sweep of one flop in 10 ps steps showed that it still captures rising data arriving 10 ps after the clock's mid-swing point, and holds falling data leaving 10 ps before it, at every corner. The opposite polarities were not swept.

## Results

Schematic, bench retimer, run through signoff with build/cfg/retimer.toml.

| Figure | tt | ss | ff |
|---|---|---|---|
| retimer_errors | 0 | 0 | 0 |
| retimer_words | 26 | 26 | 26 |
| retimer_power_mw | 0.231 | 0.202 | 0.281 |
| retimer_setup_ps | 705 | 672 | 728 |
| retimer_hold_ps | 544 | 558 | 533 |
| retimer_clk_to_out_ps | 320 | 449 | 232 |
| div2_power_mw | 0.034 | 0.030 | 0.039 |
| div2_duty_pct | 50.0 | 50.0 | 50.0 |
| div2_delay_ps | 196 | 269 | 147 |

The budgets are 1.0 mW for the retimer and 0.2 mW for the divider. At tt the tightest setup window is the second capture of d3, and the tightest hold window is the latch capture of d0 and e3 at t_cq = 100 ps. Each run compares 260 output bits per copy, 520 in all, and no mismatch run was made.

In the tt run the dynamic node behind each output inverter dips by up to 0.25 V at a clock edge. The outputs move by less than 15 mV away from their real transitions.
