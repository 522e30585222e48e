# Slice: a sampler held at its balance point

## What was seen

A DC operating point of spice/tatrec_detector.sp (tt and ss, schematic, all clocks high, 20 mV input) settled every sampler at its symmetric balance point. Both latch nodes sat at 0.47 V, both decided-side signals (data_one, data_zero) at 1.19 V, and both d and db at 0 V. In that state DV is high and every branch of both latches has its sampler inputs on, so UP and DN would both fire.

The detector bench does not show this. Its zero-input plateau leaves the edge sampler near metastable, but the sampler resolves 250 to 350 ps after the edge clock, before the neighbour's decision opens the window.

## Cause

The balance point of the StrongARM latch at 1.2 V is just below the NMOS threshold, and the first inverter after each latch node switches above it. A sample that never resolves therefore reads as both sides decided, not as both outputs high. Skewing the first inverter (0.5 um PMOS, 2 um NMOS) still left the decided-side signals at 0.95 V at the balance point and raised t_cq at ss to 504 ps, so a threshold alone cannot fix it.

## Proposed fix, not yet made

Take the valid signals as an exclusive OR of each sampler's two ports (e XOR eb, built from e, eb, edge_one and edge_zero), so that both ports low keeps the feet off. The same applies to DV and DVX. This changes the valid gates of the published scheme and must be rerun on both benches at every corner, with the mismatch runs.
