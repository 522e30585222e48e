# Ring runs with the phase load as capacitors

## What was seen

On a quiet machine at tt, one loaded ring run at one code (clock generator with the five slices and the retimer on
its phases) took 82 to 176 s, the pump run the longest of the model bench's first wave. The ring bench took 6.6 CPU
minutes and the code-step bench 12.9 a corner. With the same ring block in the model bench, the lane bench and the
pump fault at three corners each, ring runs were about 40 % of the CPU time of a clean-clone CI run, which took 76
minutes against an aim of 30 (ci-time.md).

## Cause

The ring's stages drive only the phase buffers. The slices and the retimer hang on the buffers' outputs and reach
the ring through the buffers' overlap capacitance alone, yet their StrongARMs and flops were most of the devices
and most of the time steps of every ring run.

## Fix

The ring decks now load each phase with 44 fF (spice/phase_load_caps.sp), the charge that the slices and retimer
draw from the buffers at coarse 64, fine 32, tt (1.770 against 1.512 mA from vdd_clocking). The slices and retimer
moved to spice/phase_load.sp, which the lane bench's check at the handed codes keeps, so every CI run compares the
model's ring, fitted on capacitor-loaded points, with the ring under its real load (ring_error_pct).

Scratch runs at tt on the schematic, 2026-12-20, same decks with either load:

| Figure | Slices and retimer | 44 fF a phase |
|---|---|---|
| ring bench fmin | 245.38 MHz | 245.39 MHz |
| ring bench fmid (64/32) | 488.67 MHz | 488.53 MHz |
| ring bench fmax | 677.59 MHz | 677.33 MHz |
| ring bench clocking power | 2.124 mW | 2.136 mW |
| ring bench phase spacing error | 3.03 ps | 1.91 ps |
| ring point at 67/40 | 499.970 MHz | 499.914 MHz |
| pump share UP / DN at 67/40 | 1.551 / 1.406 % | 1.511 / 1.440 % |
| code-step bench worst step | 9.42 ps | 9.88 ps |
| CPU time, ring bench | 398 s | 97 s |
| CPU time, code-step bench | 771 s | 183 s |
| CPU time, pump run | 125 s | 35 s |

The capacitors keep the frequency within 0.04 % and the pump's share within 3 %, well inside the proportional
path's hold range of 0.78 % at tt. The edge samplers and the retimer do not load the ten phases alike, so with
equal capacitors the ring bench's phase spacing error reads about 1 ps low.
