# Detector slice

The slice (xschem/tatrec_slice.sch, with its StrongARM core and trim bank drawn as sub-cells) carries the glitch-free bang-bang detector of "Multiphase CDR with a Glitch-Free Bang-Bang Phase Detector for Display Driver ICs" (section II B) to SG13G2 at 1.2 V. It holds a data and an edge StrongARM, the valid gates (AOI22 gates that are high only while a sampler's two ports differ, where the published design uses NAND gates) and two dynamic latches for UP and DN. Five slices form spice/tatrec_detector.sp, where slice i runs on ph<2i> and ph<2i+1> and takes dnx/dbx from slice (i+1) mod 5. The level above adds wire estimates of 40 fF on each input line and 20 fF on each d/db line.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | CTLE output, common mode 0.7 to 0.9 V |
| clk_d, clk_e | in | data and edge clocks, full-swing CMOS, clk_e 200 ps after clk_d |
| dnx, dbx | in | d/db of the next slice, sampled 400 ps after clk_d |
| d, db | out | data decision, both high in precharge, db falls for inp > inn |
| e, eb | out | edge decision, same convention |
| up, dn | out | active-high full-swing vote pulses into the charge pump |
| vdd, vss | supply | 1.2 V +-5 % |

## Operation

Each StrongARM latch node drives a small inverter and then a port inverter. The small inverters give the decided-side signals (data_zero, data_one, edge_zero, edge_one), which are low in precharge and rise on a decision. The neighbour's dnx/dbx pass through two more inverters to give next_zero and next_one. The port inverters are NMOS-heavy (2u/4u), since only the falling port is timed.

The two samplers differ only in their first inverters. The data sampler has a strong pull-up (4u/1u), because the neighbour slice waits for its ports. The edge sampler keeps 2u/1u, so that both its ports stay high while a near-zero sample sits at the balance point (slice-plateau-dip.md).

DV, EV and the neighbour's data-valid DVX are each high only while the two ports of their sampler differ, so neither precharge (both ports high) nor a sampler held at its balance point (both ports low) opens a window. DV and EV are AOI22 gates, NOT(d.db + data_zero.data_one), whose second stack reads the decided-side signals one inverter ahead of the ports. DVX is an AOI22 of dnx, dbx and two small high-threshold inverters of them (next_low, next_low_b). DV has 400 ps of slack and is folded into the data decided-side signals by two AND gates (data_zero_valid, data_one_valid).

Each latch is an NMOS domino gate whose node is reset high while DVX or EV is low. From the node down, its stack holds DVX, EV and two branches, each with one decided side from the neighbour, the edge sampler and the DV-qualified data sampler in that order. DVX and EV are the signals that arrive last, so they sit next to the node and the nodes below them are already low when they rise.

| D | E | DX | Vote |
|---|---|---|---|
| 0 | 1 | 1 | UP (transition before the edge clock, the clock lags) |
| 1 | 0 | 0 | UP |
| 0 | 0 | 1 | DN (the clock leads) |
| 1 | 1 | 0 | DN |
| D = DX | any | | none |

The output gate is NOR(latch node, inverted clk_d), so each pulse ends shortly after clk_d falls. This is before the data sampler's precharge reaches DV, which always closes the window first because clk_e and the neighbour's clock fall 200 ps and 400 ps later.

A sampler that precharges during a window only pulls its decided-side signals low, which can open no path. An edge sample that resolves late delays EV and the vote with it. A sample that never resolves keeps its valid signal low and gives no vote (slice-metastable-hold.md).

## Changes at 1.2 V

- The StrongARM outputs are buffered by two inverters. At 1.2 V the latch could not drive the 50 fF of wire, retimer and neighbour gates on each port in time (slice-first-detector-run.md).
- The XOR latches are NMOS domino gates on the decided-side signals, not on the raw outputs. Their inputs rise only on a decision, so precharge cannot open a path while the valid gates react.
- Each vote needs D and DX to differ, so UP and DN are exclusive by construction. A plain XOR pair would fire both when E differs from both data samples.
- The valid signals enter the latch as two devices at the top of the stack rather than through a combined valid gate, which removes two gates from the path from the last decision to the vote (slice-delay-path.md).
- The valid gates are AOI22 gates rather than NANDs. At 1.2 V a StrongARM held at its balance point drives both ports low, which a NAND reads as a decision (slice-metastable-hold.md).
- The output gates take the data clock, so a pulse ends inside its valid window rather than one reset delay after it.
- The input pair is 16 um by 0.15 um and the cross NMOS 3 um by 0.25 um, for the offset budget (slice-offset.md, slice-power.md).
- The latch precharge devices are 0.8 um wide, so that the latch nodes settle within the low clock phase at ss (slice-precharge-memory.md).

## Results

All figures are from the schematic with the wire estimates of the benches. The detector bench runs one slice with a second slice as its neighbour through 16 cases at 200 mV and 16 at 20 mV: transitions 120, 40 and 12 ps before and after the edge clock in both directions, no transition, and a zero-input plateau across the edge clock that leaves the edge sampler near metastable. Three hold runs then tie the latch nodes of the edge sampler, the data sampler and the neighbour's data sampler in turn, and every UP or DN pulse in them is counted in detector.false_votes and in detector.glitches.

The detector figures come from `signoff sim signoff/tatrec.toml detector --corner tt` (and ss, ff), one corner at a time. The slice before this round is given for comparison, on the benches as they were before their loads and clock drivers changed (slice-bench-loads.md). Its detector figures at tt and ss are from the same command, and at ff from `signoff run signoff/tatrec.toml` on commit 27c5880. Its offset sigma is from that `signoff run`, and its t_cq from nominal runs of the old sampler deck (scratch, build/work/slice).

| Figure | tt | ss | ff | before, tt / ss / ff |
|---|---|---|---|---|
| detector.glitches | 0 | 0 | 0 | 0 / 0 / 0 |
| detector.false_votes (held samplers) | 0 | 0 | 0 | 0 / 0 / 0 |
| detector.both_ui | 0 | 0 | 0 | 0 / 0 / 0 |
| detector.clk_to_updn_ps (row at most 800) | 535.7 | 683.3 | 441.9 | 599.1 / 790.5 / 491 |
| detector.updn_width_20mv_ps | 384.4 | 281.6 | 446.8 | 322.5 / 169.6 / 399 |
| detector.updn_width_200mv_ps (also updn_width_full_ps) | 437.4 | 367.0 | 479.6 | 369 / 274.5 / 430 |
| votes (UP + DN) out of 28 transitions | 28 | 28 | 28 | 28 / 28 / 28 |
| detector.power_uw, one slice | 347.9 | 307.6 | 395.8 | 369.4 / 327.3 / 420 |

The worst delay at ss is the 20 mV zero plateau, and the ordinary 20 mV cases take 657 to 676 ps there. At the architecture's 1.5 % per pump unit, the 20 mV widths correspond to 4.2 ps of phase per vote at ss, 5.8 ps at tt and 6.7 ps at ff, within the 4 to 8 ps that the loop needs. The pump's own step per unit is measured by the ring bench. The ratio of the ff width to the ss width went from 2.35 to 1.59.

The sampler figures come from `signoff sim signoff/tatrec.toml sampler --corner tt --samples 30` for the offset sigma and from `--samples 0` runs at each corner for t_cq.

| Figure | tt | ss | ff | before, tt / ss / ff |
|---|---|---|---|---|
| sampler.offset_mv sigma, 30 samples (row at most 8) | 5.70 | not run | not run | 5.25 / not run / not run |
| sampler.tcq_20mv_ps, nominal | 187.0 | 271.5 | 134.1 | 225.0 / 322.4 / 162.4 |
| sampler.tcq_6mv_ps, nominal, 6 mV beyond the offset | 215.3 | 314.6 | 151.3 | 258.5 / 397.2 / 183.5 |

The sampler bench ramps the input from -30 mV to +30 mV over 40 cycles and takes the offset halfway between the last zero and the first one. It then measures t_cq at 20 mV and 6 mV either way about that offset, since a fixed 6 mV would be inside the offset of many samples.

The hold runs pass at every corner. Their peak values are in slice-metastable-hold.md.

## Fault

tests/faults/slice_clock_gate_dropped.patch ties the clock input of both output gates to vss, so each pulse is ended by the valid reset alone. Applied to a copy of the project, the detector bench (`signoff sim signoff/tatrec.toml detector`, one corner at a time) gave 28 glitches at tt, ss and ff (every pulse), with no pulse narrower than 1.03 ns, and detector_glitches failed at each corner. The unpatched slice gives 0 at every corner.

## Open items

- t_cq at ss misses the plan's 200 ps at 20 mV and 300 ps at 6 mV (271.5 and 314.6 ps, slice-regeneration.md).
- The 20 mV pulse at ss is 281.6 ps against the 300 ps that the architecture assumes (slice-pulse-width.md).
- Power at tt is 347.9 uW against the 300 uW budget (slice-power.md).
- DV, EV and DVX still rise part of the way while a held sampler's ports fall, with no false vote at any corner. The extracted slice must repeat the hold runs.
- detector.clk_to_updn_ps leaves 117 ps of the specification's 800 ps at ss for extraction, and 17 ps under the project's 700 ps row.
