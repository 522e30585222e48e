# Slice: votes repeated at the start of the next cycle

## What was seen

In the transistor lane at ss every vote of a slice came out a second time, about 240 ps after that slice's next data
clock and before the neighbour had taken its data sample for that cycle. The lane bench's count of pulses that start
before the neighbour's data clock (lane.early_votes) read 89 at ss on the slice as it was (signoff sim of c743ee7), over about 209 slice
cycles, while the bits still compared clean. The detector bench, once its clocks came through the lane's phase
buffers, gave 27 glitches at ss and 19 at ss_cold, and none at tt, ff and ff_hot (signoff sim on the slice of
c743ee7).

## Cause

The phase buffers are skewed toward the rising edge, so the phase lines are high for 1186, 1140 and 1104 ps of the
2 ns cycle at ss, tt and ff (detector bench), against the ring nodes' 1020 ps. Each sampler gets about 0.81 ns of
precharge at ss, and its return from a decision is slow there. Measured from the data clock's fall in the detector
bench at ss on the extracted slice:

| Event | ps |
|---|---|
| data_zero and data_one both below 0.3 vdd | 410 |
| d and db both above 0.7 vdd | 690 |
| DV below 0.3 vdd | 840 |
| EV below 0.3 vdd (edge clock falls 200 ps later) | 1080 |
| DVX below 0.3 vdd (neighbour's clock falls 400 ps later) | 1220 |
| up_hold back above 0.8 vdd, reset by EV or DVX | 1250 |
| next data clock | 810 |

The vote node was reset only by EV or DVX, so it was still low when the data clock rose again, and the output NOR,
which opened with the data clock, repeated the old vote until EV fell.

The detector bench had clocked the slices from an inverter driven by 50 % pulses, so each sampler saw 1 ns of
precharge and the node was reset in time. The ring bench timed the buffers' edges but not their duty cycle, and the
lane bench only compared bits.

## Attempts

Each of the first three was run as the detector deck with the devices added to the old slice's extracted netlist
(scratch decks outside the project). Figures are the worst edge clock to UP or DN at 20 mV.

| Change | Glitches | ss (ps) | Other corners |
|---|---|---|---|
| 1u PMOS resetting the vote node while clk_d is low | 0 at ss | 879.6 | not run |
| the same at 0.5u | 0 at ss | 799.8 | not run |
| series PMOS pair on data_zero_valid and data_one_valid, 2u | 0 at ss | 796.8 | not run |
| the pair at 1u | 0 at all five | 787.0 | 610.2 tt, 499.4 ff, 769.8 ss_cold, 576.1 ff_hot |
| the pair at 1u, output gates opened by NAND(clk_d, clk_e) | 0 at all five | 786.4 | 609.7 tt, 499.0 ff, 769.3 ss_cold, 575.3 ff_hot |
| the same, drawn | 0 at all five | 797.4 | 613.7 tt, 501.9 ff, 778.5 ss_cold, 578.4 ff_hot |
| the same with the EV and DVX resets at 0.5u, drawn | 0 at all five | 791.4 | 611.8 tt, 500.8 ff, 776.0 ss_cold, 577.3 ff_hot |

- The clock-driven reset fights the vote stack for about 450 ps after the data clock falls, until the data sample's
  precharge opens the stack. The stack's inner nodes are left charged, and the next cycle's near-balance edge case
  (a transition 20 ps after the edge clock) resolved 100 ps later.
- The pair alone reset the node only to 0.51 V by the next data clock at ss, and UP rose to 42 mV there.
- Drawn, the pair's wiring added about 2 fF to EV and DVX. The EV and DVX resets went down to 0.5u, since the pair
  now clears the node every cycle and those two only end a vote when its window closes.

## Fix

- Each vote node has a series PMOS pair on data_zero_valid and data_one_valid (1u each), which holds it high while
  the slice's own data sample is not valid, in precharge or held at balance. The stack cannot conduct then, so the
  pair never fights it, and the node is high again before the next decision whatever the clock's duty.
- The output gates take window_n = NAND(clk_d, clk_e) in place of the inverted data clock, so they open 200 ps later
  and close as before. A legitimate vote needs the neighbour's sample 400 ps after the data clock, so no vote is
  delayed.
- The detector bench now clocks both slices through four tatrec_clkbuf buffers from ring-like nodes, with the
  lane's phase wire, the divider on the data clock and the retimer's own latches and flops on those nets, and
  the lane bench prints early_votes. The whole retimer in the deck gave the same figures at twice the run time.
  The run ends 1 ns after the last case, because with the output gates' clock dropped (the planted fault) a pulse
  of that case was still high in an open window when a 65 ns run ended at ss, and the post script could not judge
  it.

A patch that tied off the pair's upper device gave no glitch at ss either, because the later window alone clears
the old vote in time there. It was not kept as a fault, since the glitch row cannot tell the two apart.

## Status

With the slice drawn again (DRC clean, LVS matched), the detector bench gives no glitch and no unit interval with
both UP and DN at tt, ss, ff, ss_cold and ff_hot, and the edge clock to UP or DN at 20 mV is 611.6, 791.1, 500.6,
776.1 and 577.4 ps (signoff sim of the detector bench on the extracted slice of 2c467bf). The longer high phase
also makes the pulses wider than the model bench's detector deck shows, since that deck still clocks the slice at
50 % duty.

The lane bench at ss (signoff sim of 6b8e136, the same slice) gives early_votes = 0, where the slice before gave
89, and 35 UP and 37 DN votes over the compared bits against 67 and 78 before, with no error in 140 bits in both
runs.

On three fixed-seed mismatch samples at ss with every trim at code 0 (`signoff sim signoff/tatrec.toml detector
--corner ss --samples 3` on 6b8e136, whose deck held the whole retimer) the detector gave no glitch and no unit
interval with both UP and DN. Its edge clock to UP or DN at 20 mV was 803.1 to 816.6 ps there, against 791.4 ps on
the nominal slice in the same deck, since each sampler's untrimmed offset takes part of the 20 mV. This stands in
signoff/pending.
