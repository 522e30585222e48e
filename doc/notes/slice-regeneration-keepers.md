# Slice: keepers in the edge sampler

The edge sampler now has a PMOS keeper from vdd to each latch node, gated by that side's first inverter (edge_zero for edge_latch, edge_one for edge_latch_b), 0.5 um wide, and its cross PMOS went from 2 um to 1.5 um. While both latch nodes fall together the keepers help the precharge level hold. As soon as one side's inverter switches, its keeper lets go of the falling node and the other keeper holds the high one, so a second positive loop runs through the inverters beside the cross pair. The data sampler has no keepers (its cross pairs were doubled later, slice-data-offset-ff-hot.md).

## Time constant

The sampler deck holds the input 1 mV beyond each sampler's offset and prints the time for the latch nodes' difference to grow from 20 mV to 200 mV, over ln 10 (nominal runs of `signoff sim signoff/tatrec.toml sampler --samples 0`).

| Edge sampler, schematic | tt | ss | ss_cold (ss at -20 C) | ff |
|---|---|---|---|---|
| before (cross PMOS 2u, no keepers) | 36.2 ps | 53.5 ps | 60.3 ps | not run |
| keepers 0.5u, cross PMOS 1.5u, data sampler as before | 32.9 ps | 48.4 ps | 45.4 ps | 23.6 ps |
| as drawn, with the data sampler's doubled pairs | 32.9 ps | 48.3 ps | 45.2 ps | 23.6 ps |

On the extracted slice as drawn the same deck gives 39.8, 61.5 and 28.4 ps at tt, ss and ff; ss_cold has no sampler run in CI. The plan asks for a third less at ss_cold, and the drawn cell gives a quarter, so the target stays open (slice_regeneration in signoff/pending).

## Why the keepers are small

Larger keepers reach the target in the held-input deck: keepers of 1.5u with a 0.5u cross PMOS gave 35.0 ps at ss_cold (42 % less) and 43.9 ps at ss. Drawn that way, the slice's detector bench gave 884.2 ps at ss against the locked 800 ps and 769.6 ps at ss_cold. The worst case is the one whose edge sample lands nearest the balance point, and which case that is, and how near, moves with every sizing. Sizes were then tried by editing the device widths in the extracted netlist of the first drawn version (wiring as drawn), with the slice bench at ss and the PVT detector bench at ss_cold, each case of 20 mV.

| Keeper / cross PMOS | ss | ss_cold |
|---|---|---|
| keepers off, cross 2u (the cell before, in the new wiring) | 799.0 ps | 915.1 ps |
| 0.3u / 2u | 807.5 ps | 820.9 ps |
| 0.5u / 1.5u | 799.2 ps | 801.0 ps |
| 0.75u / 1.5u | 821.8 ps | 817.6 ps |
| 0.75u / 2u | 817.5 ps | 831.3 ps |
| 1u / 1u | 821.1 ps | 864.2 ps |
| 1u / 0.5u | 821.6 ps | 769.1 ps |
| 1.5u / 1u | 869.4 ps | 769.2 ps |
| 1.5u / 0.5u, drawn | 884.2 ps | 769.6 ps |
| 0.5u / 1.5u, drawn | 798.8 ps | 799.6 ps |

The drawn 0.5u / 1.5u cell first passed signoff/tatrec_slice.toml (647.5, 798.8 and 492.3 ps at tt, ss and ff) and gives 799.6 ps at ss_cold and 574.3 ps at ff_hot with no glitch and no unit interval with both votes. The 0.4 ps left at ss_cold and 1.2 ps at ss are not a margin: the figure jumps by tens of picoseconds with any change to the edge sampler, its wiring or the bench's clock edges, and the first row of the table shows the unchanged circuit at 915 ps once the wiring moved. The typical corner lost 41 ps (606.8 ps before).

The data sampler's cross pairs were then doubled against its offset at ff_hot (slice-data-offset-ff-hot.md). Its decisions arrive sooner, and the slice now gives 597.7, 772.2 and 488.1 ps at tt, ss and ff and 772.8 ps at ss_cold (worst case 0.08 mV from balance) and 563.2 ps at ff_hot, with no glitch and no unit interval with both votes. That is 27 ps of room at ss and ss_cold, still small against the jumps above.

Keepers on the data sampler as well (1u with a 0.5u cross PMOS) cut its time constant at ss_cold from 89.5 to 40.3 ps, but its t_cq at 20 mV rose from 271.6 to 292.6 ps at ss and from 186.9 to 200.8 ps at tt (schematic), so the data sampler got no keepers.

## Next

The delay rows are met only by where the near-zero case happens to land. A cell whose time constant is a third lower at every slow pairing and that keeps the balance point under the first inverters' threshold is still needed, and the bench's near-zero cases should be read with the edge input that the detector post script prints beside each case (1.19 mV at the 799.6 ps case at ss_cold).
