# Phase buffer edges

## What was seen

With the ring at mid-code and every phase loaded by its slice, the retimer and 20 fF of wire (scratch copy of the ring bench, tt, schematic), ph3 rose in 136 ps from 10 % to 90 % (92 ps from 20 % to 80 %) and fell in 108 ps. The buffer was meant to give 30 to 50 ps edges.

## Cause

The output inverter (2u/4u) was sized for about 50 fF. The slice clock input, the retimer's phase input and the wire together come to nearer 70 fF, and the 0.5u/1u first inverter gives the output stage a slow input edge, which stretches the output edge further.

## Attempts

Each candidate ran in a scratch deck of the ring fixture at mid-code with the ten buffers on their own supply, so that their power could be read (build/work/clocking/buf, 5 ps print step, schematic). Widths are NMOS/PMOS in um, power is per buffer at tt.

| Buffer | Rise tt / ss / ff (ps) | Fall tt / ss (ps) | Power tt (mW) |
|---|---|---|---|
| first lane, 0.5/1, 2/4 | 140 / - / - | 110 / - | 0.058 |
| four even stages, 0.5/1, 1.5/3, 4/8, 8/16 | 46 / 63 / 42 | 36 / 50 | 0.134 |
| skewed, 0.5/1, 1/4, 7/2, 4/20 | 39 / 53 / - | 92 / 128 | 0.128 |
| skewed, 0.5/1, 0.8/3, 5/2, 5/16, one finger each | 41 / 56 / - | 77 / 107 | 0.115 |
| the same with 2 and 4 fingers in the last two stages | 37 / 50 / 28 | 72 / 99 | 0.105 |

An even buffer that meets 50 ps at ss costs more than 0.12 mW, because the output stage's own drain and gate charge grows as fast as its drive. The end of the rising edge is an RC tail through the PMOS in triode, so a larger PMOS buys little once its drain capacitance is a quarter of the load.

## Fix

- The buffer has four inverters skewed toward the rising edge, which starts every sampler's decision and clocks the retimer: 0.5/1, 0.8/3, 5/2 and 5/16, the last two with 2 and 4 fingers.
- The falling edge is left slower (72 ps at tt, 99 ps at ss). It starts the StrongARM precharge, which has about 1 ns, and it is still faster than the first lane's at every corner.
- The first stage is unchanged, so every tap still sees the same 2 fF.

## Status

The rising edge is 37 ps at tt and 50 ps at ss, inside the plan's 30 to 50 ps, and 28 ps at ff, just under it. The edge spreads by 1.8 times from ss to ff, more than the window's 1.67, so no single CMOS sizing holds both ends. We kept the slow end. The falling edge misses the window at tt and ss by design. A slice change that alters the clock input load must be rerun through the ring bench.
