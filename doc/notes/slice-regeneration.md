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

## Second round

Waveforms of the data sampler at ss (scratch copy of the sampler bench, 20 mV) split its t_cq of 322 ps into 145 ps until the losing latch node reaches 0.4 V, 90 ps until the first inverter's output reaches mid-supply, and 87 ps in the port inverter. The first inverter (2u/1u) drove the port inverter, the valid gate and two latch branches, and its pull-up sees little gate drive while the losing latch node falls slowly from 0.55 V.

| Change (ss, schematic, sampler bench or a scratch copy of it) | t_cq at 20 mV | t_cq at 6 mV |
|---|---|---|
| slice before this round, bench as it was | 322 ps | 397 ps |
| cross PMOS 2u | 330 ps | 477 ps |
| first inverter NMOS 0.5u | 320 ps | 399 ps |
| cross NMOS 6u by 0.13u (same area) | 488 ps, offset 8.7 mV | |
| tail 20u | 321 ps | 402 ps |
| input pair 32u | 328 ps | 452 ps |
| clock edge 36 ps instead of 54 ps | 5 ps faster | 5 ps faster |
| latch branches moved off the first inverter (slice-delay-path.md) | 308 ps | 381 ps |
| first inverter 4u/1u and port inverter 2u/4u | 271 ps | 349 ps |
| latch precharge 0.8u (slice-precharge-memory.md) | 264 ps | 303 ps |
| current slice on the updated bench (slice-bench-loads.md) | 271.5 ps | 314.6 ps |

The core devices again moved t_cq by little or made it worse. What helped was the path after the latch: a stronger first inverter, a port inverter that favours its falling edge, fewer gates on the first inverter, and a precharge that finishes within the low phase.

## Result

The current slice gives 271.5 ps at 20 mV and 314.6 ps at 6 mV at ss (`signoff sim signoff/tatrec.toml sampler --corner ss --samples 0`, schematic), against budgets of 200 ps and 300 ps. The 200 ps budget is missed after the attempts above and stays open, and 6 mV is 15 ps over its budget. The detector rows still pass at ss with 117 ps to spare (slice-detector.md), and the loop model takes the measured pulse widths.
