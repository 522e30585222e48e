# Slice: a sampler held at its balance point

## What was seen

A DC operating point of spice/tatrec_detector.sp (tt and ss, schematic, all clocks high, 20 mV input) settled every sampler at its symmetric balance point. Both latch nodes sat at 0.47 V, both decided-side signals (data_one, data_zero) at 1.19 V, and both d and db at 0 V. In that state the NAND valid gates read a decision, and every branch of both latches has its sampler inputs on.

The detector bench did not show this, because its zero-input plateau resolves 250 to 350 ps after the edge clock. We added hold runs to spice/detector.sp. A 1 ohm resistor ties the two latch nodes of one sampler, so it cannot leave its balance point, while the other samplers see four 200 mV cycles in which D and DX differ. Each run holds one sampler (edge, data, or the neighbour's data) for 9 ns, and the resistors are 1 Tohm in the main run. Every UP or DN pulse in a hold run is a false vote, and the post script adds these votes to detector.glitches.

On the unchanged slice at tt (schematic), the hold runs gave 16 false votes, so detector.glitches was 16:

| Held sampler | UP | DN | Effect |
|---|---|---|---|
| edge | 4 | 4 | UP and DN together in every cycle |
| data | 2 | 2 | one false vote per cycle |
| neighbour data | 2 | 2 | one false vote per cycle |

## Cause

The balance point of the StrongARM latch at 1.2 V is just below the NMOS threshold, and the first inverter after each latch node switches above it. A sample that never resolves therefore reads as both sides decided, with both ports low, and NAND(d, db) cannot tell that from a decision. Skewing the first inverter (0.5 um PMOS, 2 um NMOS) still left the decided-side signals at 0.95 V at the balance point and raised t_cq at ss to 504 ps, so a threshold alone cannot fix it.

## Fix

Each valid signal is now high only while the two ports of its sampler differ.

- DV and EV are AOI22 gates, NOT(d.db + data_zero.data_one) and the same for the edge sampler. The added stack reads the decided-side signals, which rise one inverter ahead of the ports, so a sampler sliding to its balance point turns the gate off before its ports fall.
- DVX has no such early signal, since only the neighbour's ports reach the slice. It is an AOI22 of dnx, dbx and two small inverters of them (next_low, next_low_b, 2 um PMOS over 0.3 um NMOS for a high threshold and light load). A first version that reused next_zero and next_one gave 3 false votes at tt with the neighbour held, because those inverters also drive the latch branches and switch after the port devices of DVX have opened. Skewing them removed the votes but still let DVX rise to 0.9 V for about 100 ps, and the UP latch node dipped to 0.69 V.
- A form that makes DVX rise only once one port is low and the other still high (AOI22 of next_zero.dbx and next_one.dnx, then an inverter) had no such glitch, but it waits for the neighbour to resolve fully and gave detector.clk_to_updn_ps of 855 ps at ss, so it was not kept.

The slice ports and their meaning are unchanged (d high and db low after a one, both high in precharge).

The series PMOS of the AOI22 gates and their load on the decided-side nodes cost delay, and the first sizing missed detector_delay at ss. The worst case is the zero plateau, where a late edge decision makes own_valid as late as DVX. The kept sizing keeps DV light, because it has 400 ps of slack, and makes EV and the own_valid gates strong.

| Sizing (detector bench, ss, schematic) | clk_to_updn_ps | 20 mV width |
|---|---|---|
| NAND valid gates, before the fix | 749 | 215 |
| all three AOI22, 4 um PMOS | 808 | 149 |
| DV and EV at 2 um, DVX at 4 um, both DVX inputs from next_zero and next_one | 793 | 167 |
| the same with next_low inverters for DVX | 808 | 149 |
| DVX PMOS at 6 um | 803 | 156 |
| DVX PMOS at 6 um, output gate PMOS 5 um, latch feet 5 um | 806 | 213 |
| DV and EV side PMOS at 1 um | 835 | 113 |
| DV light (1 um side PMOS), EV at 4 um, own_valid gates doubled (kept) | 790 | 170 |

## Result

The detector bench with the hold runs, through signoff on the fixed slice (schematic), gave detector.false_votes 0 and detector.glitches 0 at tt, ss and ff. The same bench on the slice before the fix gave 16 at tt, as above.

The slice has since lost its own_valid gates. EV and DVX now drive the top of each latch stack directly, and DV reaches the latch through the two AND gates that qualify the data decided-side signals (slice-delay-path.md). Its first hold-run peaks showed a latch node falling to 0.63 V with the neighbour held at ss, and the valid gates were resized for it (slice-hold-margin.md). The detector bench gives 0 false votes at every corner on the current slice (slice-detector.md).

Hold runs on the current slice, peak values over the four held cycles (scratch copy of the hold runs of spice/detector.sp that also records the valid gates and latch nodes, build/work/slice, schematic):

| Corner | Held sampler | UP, DN peak | Valid gate peak | Latch node minimum |
|---|---|---|---|---|
| tt | edge | 0.01 V | EV 0.46 V | 1.16 V |
| tt | data | 0.01 V | DV 0.92 V | 1.10 V |
| tt | neighbour | 0.01 V | DVX 0.77 V | 1.10 V |
| ss | edge | 0.01 V | EV 0.49 V | 1.10 V |
| ss | data | 0.01 V | DV 0.85 V | 1.04 V |
| ss | neighbour | 0.01 V | DVX 0.72 V | 1.03 V |
| ff | edge | 0.01 V | EV 0.53 V | 1.12 V |
| ff | data | 0.01 V | DV 1.02 V | 1.16 V |
| ff | neighbour | 0.01 V | DVX 0.82 V | 1.17 V |

DV, EV and DVX still rise while a held sampler's ports fall, because the ports and the signals that close the gate cross their thresholds close together. The DV pulse is now nearly full at ff, but it comes while the held data sampler's ports fall, well before the neighbour decides, and DVX is still low then and keeps every latch stack cut off. The EV and DVX pulses reach the top of the stack directly and leave the latch nodes above 1.03 V, which is the smallest margin here. The extracted slice must be rerun with the hold runs.

## On the extracted slice

The hold runs were repeated on the extracted slice (build/layout/tatrec_slice.gds, used for both slices of the deck) at tt, ss and ff. The deck came from `signoff sim signoff/tatrec.toml detector --corner tt -j 1 --out build/hold-margin/tt` (and ss, ff), which also gave detector.false_votes 0 and detector.glitches 0 at each corner. A scratch copy of its three hold runs (build/hold-margin/hold_runs.py) keeps that deck's header, extracted cells and body up to the control block, closes one hold resistor per run and records DV, EV, DVX and the latch nodes up_hold and dn_hold as well. Each run is one `ngspice -b` with the .spiceinit that signoff wrote for the corner (num_threads=1), three at a time. Its UP, DN and held-port waveforms are the same as those of the signoff run.

The extracted netlist names every net of the slice after the schematic, because signoff gives each extracted node the name of the schematic net that LVS matches it to. The probed nets were still checked against the device connections of the extracted netlist. For example, up_hold is the gate of the UP output NOR's PMOS and NMOS and the drain of both reset PMOS (gates EV and DVX) and of the DVX device at the top of the UP stack, as in the schematic.

Hold runs on the extracted slice, peak values over the four held cycles (scratch hold runs, build/hold-margin/runs):

| Corner | Held sampler | UP, DN peak | Valid gate peak | Latch node minimum |
|---|---|---|---|---|
| tt | edge | 0.005, 0.008 V | EV 0.75 V | 1.08 V (up_hold) |
| tt | data | 0.006, 0.012 V | DV 0.55 V | 1.14 V (up_hold) |
| tt | neighbour | 0.089, 0.104 V | DVX 0.90 V | 0.64 V (dn_hold) |
| ss | edge | 0.008, 0.008 V | EV 1.04 V | 0.86 V (dn_hold) |
| ss | data | 0.005, 0.011 V | DV 0.50 V | 1.05 V (up_hold) |
| ss | neighbour | 0.093, 0.106 V | DVX 0.86 V | 0.58 V (dn_hold) |
| ff | edge | 0.008, 0.013 V | EV 0.85 V | 1.05 V (dn_hold) |
| ff | data | 0.007, 0.015 V | DV 0.63 V | 1.20 V (up_hold) |
| ff | neighbour | 0.093, 0.106 V | DVX 0.95 V | 0.70 V (dn_hold) |

The margin we require is an UP and DN peak under 0.1 V and every latch node minimum above 0.9 V, since the output NOR switches near vdd/2. The extracted slice misses it at every corner:

- With the neighbour held, DN peaks at 0.104 V (tt) and 0.106 V (ss, ff), and dn_hold falls to 0.64, 0.58 and 0.70 V.
- With the edge sampler held at ss, dn_hold falls to 0.86 V.

The data-held runs meet it at every corner, and so does the held edge sampler at tt and ff. No hold run gives a vote. A 2 ps step cap in place of the bench's 10 ps moved the ss figures of the neighbour and edge runs by at most 3 mV.

To find the cause, the neighbour runs at every corner and the edge run at ss were repeated with more probes, on the extracted cells and with the schematic netlist (build/tatrec_slice.sp) in their place, and the data run at ss with the schematic netlist (build/hold-margin/runs, diag_*.sp). Times below are for the held cycle with the lowest latch node. The schematic figures differ from the table above, most of all for EV, because the edge valid gate, vote stacks, NOR and AND gates were resized for the wiring after that table was made (slice-layout-delay.md).

| Held sampler, ss | Valid gate peak, extracted / schematic | Time above vdd/2, extracted / schematic | Latch node minimum, extracted / schematic |
|---|---|---|---|
| edge | EV 1.04 / 0.75 V | 300 / 140 ps | 0.86 / 0.97 V |
| data | DV 0.50 / 0.87 V | | 1.05 / 1.04 V |
| neighbour | DVX 0.86 / 0.67 V | 130 / 40 ps | 0.58 / 1.06 V |

With the neighbour held, DVX rises while the neighbour's ports fall. next_low and next_low_b carry about 18 fF of wire each in the extracted netlist, and they rise 96 to 110 ps after the held ports cross vdd/2 at ss, against 62 to 64 ps on the schematic (65 to 74 against 42 to 44 ps at tt, 44 to 50 against 29 to 31 ps at ff). The side PMOS of DVX therefore stay on for longer while its port PMOS open. Both next_zero and next_one are high with the neighbour held, and EV and DV are high, so one latch stack conducts below DVX in every cycle and its node discharges for as long as DVX is up. At tt and ff the dip comes 130 and 280 ps before clk_d falls, with the output gate open, and the NOR output rises to 0.104 and 0.106 V. At ss the held ports fall 137 ps later than on the schematic, so the dip lands on the falling data clock. The latch node minimum (0.58 V at 8.12 ns, fourth held cycle) comes 35 ps before clk_d_n crosses vdd/2, and the closing gate holds DN to 0.106 V.

With the edge sampler held, the EV pulse comes at the start of its precharge rather than while its ports fall. At ss its decided-side signals fall 170 to 190 ps after clk_e falls, but the ports, which carry about 10 fF of wire each, rise only 126 to 144 ps after them, against 96 to 98 ps on the schematic. Both the side and the port PMOS of EV conduct in between. DVX is still high then, so the latch nodes share their charge with the stack nodes below EV that were discharged in evaluation, and both fall to 0.86 V. This happens 620 ps after clk_d falls, while clk_d_n holds both NOR outputs low, and the nodes are back at 1.13 V when clk_d rises again.

The circuit was not changed. The hold-run margin of the extracted slice stays open.
