# Slice layout: edge clock to UP or DN at ss

## What was seen

With the samplers symmetric (slice-layout-offset.md), the extracted slice still missed the 800 ps from edge clock to
UP or DN at 20 mV at ss, where the schematic gives 684 ps. Each attempt below was measured with the detector deck
on the extracted slice at ss (`signoff sim signoff/tatrec_slice.toml slice --corner ss`, or the same run's deck
with only the slice's subcircuit exchanged), and each kept its DRC and LVS.

| Layout | clk_to_updn_ps at ss | 20 mV pulse width (ps) |
|---|---|---|
| trunks 1 um apart | 921 | 15 |
| vote stacks, reset and keepers grouped under the NOR | 873 | 93 |
| latch and output stages of a sampler in one row (taken back) | 904 | 33 |
| output gates and vote stacks resized for the wiring (below) | 854 | 218 |
| edge valid gate moved under the edge sampler | 813 | 271 |
| no dummy transistors in the pair strips (lane-extracted-operating-point.md) | 808 | 268 |
| clock inverter beside the NOR, next-data NMOS beside the data valid gate | 794 | 274 |
| edge valid PMOS before its NMOS (taken back) | 799 | 272 |

## Cause

The wiring of the channel-routed slice adds 7 to 8 fF to each latch node, 12 to 17 fF to the sampler outputs and
15 to 19 fF to the valid nets, about as much again as their gates and drains. The slowest 20 mV cases are those whose
transition lies near the edge clock, where the edge sampler resolves late (560 ps from its clock at ss). Taking
the capacitors of one group of nets out of the extracted netlist showed where the time went: the vote stacks, hold
nodes and outputs 73 ps, the data sampler 54 ps, the edge sampler 32 ps, the next-data gates nothing. Wider sampler
output gates made it worse (they load the latch nodes), and a shorter cross pair in the edge sampler was slower at
0.18 um and left a held sampler resolving in the hold run at 0.13 um.

## Fix

The NOR's PMOS went from 3 to 6 um, the vote stacks from 3 to 4 um, the edge valid gate's PMOS by half again
(9 and 7.5 um, keeping the port-to-side ratio) and the AND gates' output PMOS from 1 to 2 um, each with its reason
in the schematic. The edge valid gate sits under the edge sampler, the vote stacks with their reset PMOS and
keepers under it, and the NOR and clock inverter below them. The edge clock to UP or DN at ss is now 794 ps.
