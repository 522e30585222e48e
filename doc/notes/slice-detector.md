# Detector slice

The slice (xschem/tatrec_slice.sch) carries the glitch-free bang-bang detector of "Multiphase CDR with a Glitch-Free Bang-Bang Phase Detector for Display Driver ICs" (section II B) to SG13G2 at 1.2 V. It holds a data and an edge StrongARM, the valid gates (AOI22 gates that are high only while a sampler's two ports differ, where the published design uses NAND gates) and two dynamic latches for UP and DN. Five slices form spice/tatrec_detector.sp, where slice i runs on ph<2i> and ph<2i+1> and takes dnx/dbx from slice (i+1) mod 5. The level above adds wire estimates of 40 fF on each input line and 20 fF on each d/db line.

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

Each StrongARM latch node drives a small inverter and then a port inverter. The small inverters give the decided-side signals (data_one, data_zero, edge_one, edge_zero), which are low in precharge and rise on a decision. The neighbour's dnx/dbx pass through the same inverters to give next_zero and next_one.

The valid gates take the place of the NANDs of the published scheme. DV, EV and the neighbour's data-valid DVX are each high only while the two ports of their sampler differ, so neither precharge (both ports high) nor a sampler held at its balance point (both ports low) opens a window. DV and EV are AOI22 gates, NOT(d.db + data_zero.data_one), whose second stack reads the decided-side signals one inverter ahead of the ports. DVX is an AOI22 of dnx, dbx and two small high-threshold inverters of them (next_low, next_low_b). DV and EV are combined into own_valid, which drives the foot of each latch. DVX always arrives last and drives a second foot placed next to the output node.

Each latch is an NMOS domino gate, reset high while either foot signal is low. Its two branches each hold one decided side from every sampler:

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
- The valid gating is split into own_valid and DVX feet, which removes two gates from the path from the neighbour's decision to the vote.
- The valid gates are AOI22 gates rather than NANDs. At 1.2 V a StrongARM held at its balance point drives both ports low, which a NAND reads as a decision (slice-metastable-hold.md).
- The output gates take the data clock, so a pulse ends inside its valid window rather than one reset delay after it.
- The input pair is 24 um by 0.15 um for the offset budget, and the cross NMOS 3 um by 0.25 um (slice-offset.md).

## Results

Schematic, with the wire estimates of the benches. The detector bench runs one slice with a second slice as its neighbour through 16 cases at 200 mV and 16 at 20 mV: transitions 120, 40 and 12 ps before and after the edge clock in both directions, no transition, and a zero-input plateau across the edge clock that leaves the edge sampler near metastable. Three hold runs then tie the latch nodes of the edge sampler, the data sampler and the neighbour's data sampler in turn, and every UP or DN pulse in them is counted in detector.false_votes and in detector.glitches.

| Figure | tt | ss | ff |
|---|---|---|---|
| detector.glitches | 0 | 0 | 0 |
| detector.false_votes (held samplers) | 0 | 0 | 0 |
| detector.both_ui | 0 | 0 | 0 |
| detector.clk_to_updn_ps (row at most 800) | 599 | 790 | 491 |
| UP/DN width at 20 mV (ps) | 322 | 170 | 399 |
| UP/DN width at 200 mV (ps) | 369 | 274 | 430 |
| votes (UP + DN) out of 28 transitions | 28 | 28 | 28 |
| power per slice (uW) | 369 | 327 | 420 |

The sampler figures below were measured before the valid gates changed. The samplers themselves did not change, but their decided-side nodes now carry the AOI22 inputs, and the sampler bench has not been rerun.

| Figure | tt | ss | ff |
|---|---|---|---|
| sampler.offset_mv sigma, 30 samples (row at most 8) | 5.25 | 5.86 | 5.15 |
| t_cq at 20 mV, nominal (ps) | 217 | 312 | 157 |
| t_cq at 6 mV beyond the offset, nominal (ps) | 250 | 384 | 177 |

The sampler bench ramps the input from -30 mV to +30 mV over 40 cycles and takes the offset halfway between the last zero and the first one. It then measures t_cq at 20 mV and 6 mV either way about that offset, since a fixed 6 mV would be inside the offset of many samples.

## Fault

tests/faults/slice_clock_gate_dropped.patch ties the clock input of both output gates to vss, so each pulse is ended by the valid reset alone. Applied to a copy of the project, the detector bench at tt gave 28 glitches (every pulse) with pulses about 1 ns wide, and detector_glitches failed. The unpatched slice gives 0 at every corner.

## Open items

- t_cq at ss misses its 200 ps and 300 ps budgets (slice-regeneration.md). The 20 mV pulse at ss is 170 ps against the 300 ps the architecture assumes, which gives about 2.6 ps of phase per vote at 1.5 % instead of 4 ps.
- detector.clk_to_updn_ps has only 10 ps of margin at ss on the schematic, and the extracted slice will add to it.
- Power at tt is 369 uW against the 300 uW budget.
- Each input sees the gates of ten 24 um by 0.15 um pairs in the lane, which the CTLE must drive.
- DV and DVX still rise briefly while a held sampler's ports fall, although no vote follows at any corner (slice-metastable-hold.md).
