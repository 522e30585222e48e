# Slice: sampler regeneration at the slow corner

## What was seen

The sampler bench (spice/sampler.sp, schematic, ss) gave t_cq of 359 ps at 20 mV and 409 ps at 6 mV against budgets of 200 ps and 300 ps. The typical corner gave 249 ps and 281 ps.

Waveforms of the data sampler at ss show the two latch nodes falling together to about 0.6 V within 100 ps of the clock edge, with only 30 to 50 mV between them. From there the split grows with a time constant of about 60 ps, so another 150 ps pass before the losing node is low enough for the output inverters.

## Cause

The low-voltage devices of the PDK have thresholds near 0.5 V (1 um by 0.13 um NMOS carries 18 uA at 0.6 V gate drive at tt). At 1.14 V the cross-coupled pair balances where both devices sit just above threshold, and its gm per unit capacitance is small there. Sizing the cross pair, the precharge devices and the output inverters moved t_cq by less than 10 %.

## What was tried

| Change (ss, 20 mV) | t_cq |
|---|---|
| first sizing | 359 ps |
| cross pair and tail 2x wider | 367 to 385 ps |
| double-tail sampler (separate latch supply on the inverted clock) | 545 ps |
| input pair 24 um by 0.15 um, tail 12 um | 291 ps |
| the same with the cross NMOS at 3 um by 0.25 um (for offset) | 314 ps |

The double-tail latch regenerates from the same balance point, and its latch supply arrives one inverter late, so it was dropped. A wider input pair gives more gain before the latch takes over, which is the only change that helped.

## Result

The last line of the table is the design, and the sampler bench gives it 312 ps at 20 mV and 384 ps at 6 mV at ss. It misses the 200 ps budget at ss, and this is left open. The detector rows still pass at ss (see slice-detector.md), but the UP/DN pulse at 20 mV is narrower than the 300 ps that the architecture assumes, and the loop model must take the measured width.
