# Slice layout: sampler offset on the first extraction

## What was seen

The first drawn slice passed DRC and LVS, but on its extracted netlist the detector deck gave no UP or DN pulse in
any 20 mV case at tt or ss, and the sampler deck at tt found an offset of -21.3 mV (a scratch configuration that
runs spice/sampler.sp on the extracted slice, nominal run). The schematic's nominal offset is -0.3 mV.

## Cause

In that layout the sampler's devices stood in rows in the order they were listed, and each net took whatever
channel track was free. The latch, latch_b, mid and mid_b nets therefore had different neighbours: data_latch_b
coupled 2.9 fF to clk_d against 0.7 fF for data_latch, and data_latch 4.1 fF to data_zero against 1.2 fF for its
complement. Removing the capacitors of one net pair at a time from the extracted netlist moved the offset from
-21.3 mV to +19.2 mV (latch pair) and to -10.8 mV (mid pair), so both pairs mattered and the clock coupling most.

## Fix

Each sampler is now drawn mirror-symmetric about the axis of its input pair, with the true nets on one side and the
complements on the other (layout/tatrec_slice.tcl, sampler_row and mirror). The complement's inverter sits on the
true side, so the gate tracks of latch and latch_b do not cross the axis. Complementary nets share a track slot
where they do not overlap, and cross in a fixed order between supply tracks where they must. Their trunks are
mirrored about the axis, one micrometre apart. The pair's drain stubs all reach the farther of the two drain
tracks, so mid and mid_b see the same length of tail stub beside them. The input pair runs
AA BB BB AA BB AA AA BB, which keeps a common centroid and maps onto itself under the mirror with inp and inn
swapped. The offset of the extracted sampler at tt is now 2.7 mV (one step of the deck's 1.5 mV ramp).
