# Phase buffer edges

## What was seen

With the ring at mid-code and every phase loaded by its slice, the retimer and 20 fF of wire (scratch copy of the ring bench, tt, schematic), ph3 rose in 136 ps from 10 % to 90 % (92 ps from 20 % to 80 %) and fell in 108 ps. The buffer was meant to give 30 to 50 ps edges.

## Cause

The output inverter (2u/4u) was sized for about 50 fF. The slice clock input, the retimer's phase input and the wire together come to nearer 70 fF, and the 0.5u/1u first inverter gives the output stage a slow input edge, which stretches the output edge further.

## Status

This is not fixed. The ring figures in clocking-design.md were all taken with the 2u/4u buffer. A four-inverter buffer with the same 0.5u/1u first stage (for example 0.5u/1u, 1.5u/3u, 4u/8u, 8u/16u) should reach 40 ps into 70 fF within the 0.12 mW budget. It must be rerun through the ring bench at all three corners, because it changes the load on ph0 to ph9 and the phase spacing.
