# Slice: incomplete latch precharge at the slow corner

## What was seen

After the data sampler got 4u/1u first inverters, its nominal run of the sampler bench (spice/sampler.sp, schematic, scratch copy with the 7u/3.5u clock driver) at ss read an offset of 2.7 mV and a t_cq of 347 ps at 6 mV. The same slice read -0.3 mV at tt and ff, and the previous slice read 1.2 mV at ss.

## Cause

The latch nodes are precharged through 0.5 um PMOS devices, and at ss they did not reach vdd within the 1 ns low phase of the clock. 100 ps before the next rising edge the two latch nodes still differed by 12 mV (6 mV on the previous slice), with the node that had fallen lagging. The last decision therefore biased the next one. On the ramp this reads as an offset, and at 6 mV it slows every decision that goes against the previous one. The larger first inverter had added gate capacitance to each latch node, which made the precharge slower.

## Fix

The latch precharge devices of both samplers went to 0.8 um. The scratch run at ss then gave -0.3 mV of nominal offset and t_cq of 264 ps at 20 mV and 303 ps at 6 mV, and 1 um gave no further gain. The edge sampler got the same devices because the resolution time of a near-zero edge sample depends on the residue of the previous decision as well.
