# Slice: hold-run margin after the faster valid gates

## What was seen

The full detector bench at ss gave no false vote on the slice with the faster vote path (slice-delay-path.md), but a scratch copy of its hold runs that also records the valid gates and the latch nodes (build/work/slice, ss, schematic) showed that the margin had almost gone:

| Held sampler | Valid gate peak | Latch node minimum | UP, DN peak |
|---|---|---|---|
| edge | EV 0.55 V | 1.10 V | 0.01 V |
| data | DV 0.90 V | 1.04 V | 0.01 V |
| neighbour data | DVX 0.89 V | 0.63 V | 0.05 V |

Before the change the worst latch node minimum at ss was 1.05 V (slice-metastable-hold.md).

## Cause

Each valid gate races its side stack against its port devices while a held sampler's ports fall. The pull-up of DVX and EV had gone from 4u to 6u, and the larger side PMOS devices kept conducting for longer while the decided-side signals (or next_low) rose to turn them off. next_low also drove 2 um more of gate and rose later. With EV and DVX now placed directly at the top of the latch stack, a DVX pulse to 0.89 V pulled the latch node down to 0.63 V while the neighbour's next inverters were rising.

## Fix

Only the port devices of the pull-up keep their larger size. The side PMOS devices of EV and DVX went to 5u, next_low and next_low_b got a 3u pull-up so that they turn the side devices off sooner, and the side NMOS of DV went from 0.5u to 1u.

| Variant (ss, scratch) | DVX peak | Latch node minimum, neighbour held | Vote delay, shortened deck |
|---|---|---|---|
| side PMOS 6u, next_low 2u/0.3u | 0.89 V | 0.63 V | 647, 671, 660 ps |
| next_low 3u/0.3u | 0.81 V | 0.89 V | |
| DVX side PMOS 4u | 0.68 V | 1.04 V | |
| DVX and EV side PMOS 4u, DV side NMOS 1u | 0.69 V | 1.04 V | 660, 685, 675 ps |
| side PMOS 5u, next_low 3u/0.3u, DV side NMOS 1u (kept) | 0.72 V | 1.03 V | 656, 680, 668 ps |
| side PMOS 6u, next_low 3u/0.15u, DV side NMOS 1u | 0.81 V | 0.90 V | 653, 676, 665 ps |

The kept variant costs about 9 ps of vote delay at ss. The hold-run peaks of the final slice at every corner are in slice-metastable-hold.md.
