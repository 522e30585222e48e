# Slice: edge clock to vote at the slow corner

## What was seen

The detector bench on the slice as it stood (`signoff sim signoff/tatrec.toml detector --corner ss`, schematic) gave detector.clk_to_updn_ps of 790.5 ps, which leaves 10 ps of the specification's 800 ps for extraction. The worst case was the 20 mV zero plateau in the last cycle, and the ordinary 20 mV cases took 748 to 774 ps. The 20 mV pulse was 170 ps wide.

## Cause

A shortened copy of the detector deck (four cycles, 200 mV, 20 mV just before and just after the edge clock, and the 20 mV plateau) showed where the time goes at ss. For the ordinary 20 mV case after the edge clock:

| Step | Time |
|---|---|
| wait for the neighbour's data clock | 202 ps |
| neighbour t_cq to its port | 319 ps |
| DVX rising | 73 ps |
| latch node falling | 91 ps |
| output gate | 61 ps |

About half of the neighbour's t_cq is spent in the two inverters after its latch. At 1.14 V and 110 C a 1 um PMOS carries only 9 uA with 0.59 V between source and gate, so every rising edge in the path is slow: the decided-side signals, DVX and the output gate. In the plateau case the edge decision came last, and EV then passed through the own_valid NAND and inverter (129 ps) before it reached the latch foot.

## What was tried

All runs below are the shortened deck at ss on the schematic (scratch, build/work/slice), with each change added to the ones above it. The three figures are the 20 mV cases before and after the edge clock and the plateau.

| Change | Vote after the edge clock | Kept |
|---|---|---|
| slice as it stood | 746, 775, 828 ps | |
| own_valid removed, DV folded into the data decided-side signals by two AND gates, EV on the latch foot, neighbour side at the top of each branch | 710, 736, 736 ps | yes |
| first inverters 4u/1u and port inverters 2u/4u in both samplers, next inverters 4u/1u, DVX pull-up 6u | 641, 667, 764 ps | in part (slice-plateau-dip.md) |
| output gates sourced from a local clock rail instead of a NOR stack | 8 ps faster, 14 uW more at ss | no |
| output gate PMOS 5u, latch stack 4u to 6u, DVX pull-up 8u, each alone | 5 ps faster at best, or slower | no |
| strong first inverters in the data sampler only, EV pull-up 6u | 642, 668, 701 ps | yes |
| EV moved from the foot to the top of the stack, under DVX | 643, 679, 671 ps | yes |
| latch precharge 0.8u (slice-precharge-memory.md) | 647, 670, 655 ps | yes |
| input pair 16u (slice-power.md) | 647, 671, 660 ps | yes |
| valid gate side devices narrowed for the hold runs (slice-hold-margin.md) | 656, 680, 668 ps | yes |

Sizing the gates alone gains little, because each larger device loads the node before it by as much as it speeds up its own. What helped was taking stages out of the path, putting the two late signals next to the latch output so that the nodes under them are already low, and giving the data sampler's first inverters a strong pull-up.

## Result

The changes were made in the slice's schematic. The full detector bench at ss (`signoff sim signoff/tatrec.toml detector --corner ss`, schematic) now gives detector.clk_to_updn_ps of 683.3 ps, which leaves 117 ps of the specification's 800 ps for extraction, and a 20 mV pulse of 281.6 ps. The figures at every corner are in slice-detector.md.
