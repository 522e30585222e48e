# Slice: first detector run

## What was seen

The first run of the detector bench (spice/detector.sp, schematic, tt) stopped in its post script with no UP or DN pulse in the 20 mV cases, so none of the three detector rows was measured. At 200 mV the pulses were only 100 ps wide.

## Cause

Two things were too slow.

- The StrongARM latch nodes drove the d/db ports directly. With the wire estimate, the retimer and the neighbour's gates on each port (about 50 fF), DV rose 260 ps after the clock even at 200 mV.
- The UP/DN latch was a PMOS stack (valid foot and three sampler outputs) behind a NAND3 and an inverter. It took 300 ps from the neighbour's data-valid to UP, so at 20 mV the pulse would only have started after the data clock had already closed the output gate.

## Fix

- Each latch node now drives a small inverter and then a port inverter, so the latch sees about 10 fF.
- The latch became an NMOS domino on the decided-side signals (the inverted latch nodes, which rise on a decision and fall on precharge). The slice's own DV and EV are combined early into one foot at the bottom of the stack, and the neighbour's data-valid, which is always last, drives a second foot next to the output node. This removed two gates from the critical path, and the delay from the neighbour's data-valid to UP fell from 300 ps to 110 ps at tt.
