# Slice: UP/DN pulse width at the slow corner

## What was seen

The detector bench (`signoff sim signoff/tatrec.toml detector --corner ss`, schematic) gave a 20 mV pulse of 169.6 ps on the slice as it stood, against 322.5 ps at tt and 399 ps at ff. The architecture assumes at least 300 ps, and the ratio of 2.35 between ff and ss makes it hard for one pump unit to hold 4 to 8 ps per vote at every corner.

## Cause

Every pulse ends a fixed two gates after clk_d falls (the clock inverter and the output NOR), 800 ps after the edge clock plus about 160 ps at ss and 90 ps at ff. It starts at the vote delay. The width is therefore the end time less the vote delay, and the slow corner loses twice: its vote comes 300 ps later than at ff, and its end only 70 ps later.

## What was tried

| Change (ss, schematic) | 20 mV width | Kept |
|---|---|---|
| faster vote path (slice-delay-path.md), full detector bench | 169.6 to 289.7 ps | yes |
| output NOR PMOS 6u with its 1u clock NMOS, shortened deck (scratch) | 88 ps wider, vote 2 ps later | no |
| output gates sourced from a local clock rail, shortened deck (scratch) | 14 ps wider, vote 8 ps earlier | no |
| valid gate side devices narrowed for the hold runs, full detector bench | 289.7 to 281.6 ps | yes |

A later end widens the pulse by moving its end toward the close of the valid window. It does so at every corner and does nothing for the ratio between ff and ss, so we kept the end where it was and took the width from the vote delay alone. The ff corner was not run with the wider NOR.

## Result

The 20 mV widths are now 384.4 ps at tt, 281.6 ps at ss and 446.8 ps at ff, a ratio of 1.59 between ff and ss (full detector bench, figures in slice-detector.md). The 300 ps at ss is not met after these attempts and stays open at 281.6 ps.
