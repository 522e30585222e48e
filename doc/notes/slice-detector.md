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

Each latch is an NMOS domino gate whose node is held high while the slice's own data sample is not valid, by a series PMOS pair on data_zero_valid and data_one_valid, and is also reset while DVX or EV is low. The pair clears the node in every cycle before the next decision, whatever the phase lines' duty cycle, and it never fights the stack, which needs one of those two signals high (slice-stale-vote.md). From the node down, its stack holds DVX, EV and two branches, each with one decided side from the neighbour, the edge sampler and the DV-qualified data sampler in that order. DVX and EV are the signals that arrive last, so they sit next to the node and the nodes below them are already low when they rise.

| D | E | DX | Vote |
|---|---|---|---|
| 0 | 1 | 1 | UP (transition before the edge clock, the clock lags) |
| 1 | 0 | 0 | UP |
| 0 | 0 | 1 | DN (the clock leads) |
| 1 | 1 | 0 | DN |
| D = DX | any | | none |

The output gate is NOR(latch node, window_n), where window_n is NAND(clk_d, clk_e). The gate opens once both clocks are high, 200 ps after the data clock and well before any vote, which needs the neighbour's sample 400 ps after the data clock. It closes shortly after clk_d falls, before the data sampler's precharge reaches DV, which always closes the window first because clk_e and the neighbour's clock fall 200 ps and 400 ps later.

A sampler that precharges during a window only pulls its decided-side signals low, which can open no path. An edge sample that resolves late delays EV and the vote with it. A sample that never resolves keeps its valid signal low and gives no vote (slice-metastable-hold.md).

## Changes at 1.2 V

- The StrongARM outputs are buffered by two inverters. At 1.2 V the latch could not drive the 50 fF of wire, retimer and neighbour gates on each port in time (slice-first-detector-run.md).
- The XOR latches are NMOS domino gates on the decided-side signals, not on the raw outputs. Their inputs rise only on a decision, so precharge cannot open a path while the valid gates react.
- Each vote needs D and DX to differ, so UP and DN are exclusive by construction. A plain XOR pair would fire both when E differs from both data samples.
- The valid signals enter the latch as two devices at the top of the stack rather than through a combined valid gate, which removes two gates from the path from the last decision to the vote (slice-delay-path.md).
- The valid gates are AOI22 gates rather than NANDs. At 1.2 V a StrongARM held at its balance point drives both ports low, which a NAND reads as a decision (slice-metastable-hold.md).
- The output gates take the data clock, so a pulse ends inside its valid window rather than one reset delay after it. They open on the edge clock and the vote node has its own reset from the data sample's validity, because the lane's phase lines are high for 55 to 59 % of the cycle and leave the samplers too little precharge for the EV and DVX reset alone (slice-stale-vote.md).
- The input pair is 16 um by 0.15 um and the cross NMOS 3 um by 0.25 um, for the offset budget (slice-offset.md, slice-power.md).
- The latch precharge devices are 0.8 um wide, so that the latch nodes settle within the low clock phase at ss (slice-precharge-memory.md).

## Results

The detector bench runs one slice with a second slice as its neighbour through 16 cases at 200 mV and 16 at 20 mV: transitions 120, 40 and 12 ps before and after the edge clock in both directions, no transition, and a zero-input plateau across the edge clock that leaves the edge sampler near metastable. Both slices are clocked as in the lane, through four tatrec_clkbuf buffers driven by ring-like nodes (300 ps from 10 to 90 %, 1020 ps above half supply), with 20 fF of phase wire and the divider on the data clock. The retimer's input latches and the flops and wire that it puts on these four phases load them as in the lane. The run ends 1 ns after the last case, so that a late pulse of that case still ends inside it. The control block first measures the buffers' delay and moves the nodes earlier by it, so every case keeps its place against the edge clock. Three hold runs then tie the latch nodes of the edge sampler, the data sampler and the neighbour's data sampler in turn, and every UP or DN pulse in them is counted in detector.false_votes and in detector.glitches.

The figures come from `signoff sim` of the detector bench on the extracted slice of 2c467bf, one corner at a time (signoff/tatrec.toml for tt, ss and ff, signoff/tatrec_pvt.toml for ss_cold and ff_hot).

| Figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| detector.glitches | 0 | 0 | 0 | 0 | 0 |
| detector.false_votes (held samplers) | 0 | 0 | 0 | 0 | 0 |
| detector.both_ui | 0 | 0 | 0 | 0 | 0 |
| detector.clk_to_updn_ps (row at most 800) | 611.6 | 791.1 | 500.6 | 776.1 | 577.4 |
| detector.updn_width_20mv_ps | 545.7 | 491.5 | 558.5 | 499.1 | 540.4 |
| detector.updn_width_200mv_ps (also updn_width_full_ps) | 594.6 | 498.8 | 592.1 | 562.7 | 585.2 |
| votes (UP + DN) out of 28 transitions | 28 | 28 | 28 | 28 | 28 |
| detector.phase_high_ps, data clock above half supply | 1140.5 | 1187.1 | 1104.3 | 1185.1 | 1124.1 |
| detector.power_uw, one slice | 563.8 | 503.8 | 636.7 | 492.7 | 542.8 |

Every 20 mV vote at ss comes 762 to 791 ps after the edge clock. The pulses are wider than at the 50 % duty of the model bench's detector deck, because each one ends after the data clock falls.

The sampler figures come from `signoff sim signoff/tatrec.toml sampler --corner tt --samples 30` for the offset sigma and from `--samples 0` runs at each corner for t_cq.

| Figure | tt | ss | ff | before, tt / ss / ff |
|---|---|---|---|---|
| sampler.offset_mv sigma, 30 samples (row at most 8) | 5.70 | not run | not run | 5.25 / not run / not run |
| sampler.tcq_20mv_ps, nominal | 187.0 | 271.5 | 134.1 | 225.0 / 322.4 / 162.4 |
| sampler.tcq_6mv_ps, nominal, 6 mV beyond the offset | 215.3 | 314.6 | 151.3 | 258.5 / 397.2 / 183.5 |

The sampler bench ramps the input from -30 mV to +30 mV over 40 cycles and takes the offset halfway between the last zero and the first one. It then measures t_cq at 20 mV and 6 mV either way about that offset, since a fixed 6 mV would be inside the offset of many samples.

The hold runs pass at every corner. Their peak values are in slice-metastable-hold.md.

## Fault

tests/faults/slice_clock_gate_dropped.patch ties the window input of both output gates to vss, so each pulse is ended by a latch reset alone, and every reset follows a sampler's precharge. Applied to a copy of 2c467bf, the detector bench gave 28 glitches at tt, ss and ff (every pulse, `signoff sim`), so detector_glitches fails at each corner. The unpatched slice gives 0 at every corner.

## Open items

- t_cq at ss misses the plan's 200 ps at 20 mV and 300 ps at 6 mV (slice_tcq_ss in signoff/pending).
- Power at tt is 563.8 uW on the extracted slice against the 300 uW budget (slice-power.md).
- DV, EV and DVX still rise part of the way while a held sampler's ports fall, with no false vote at any corner (slice_unresolved_margin).
- detector.clk_to_updn_ps is 791.1 ps at ss against the specification's 800 ps and the project's 700 ps row.
