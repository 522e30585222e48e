# Ring stage current, first sizing

## What was seen

The first ring had each starve device at a quarter of the ctl diode (diode m=16, starve m=4, 1u/0.3u units). Driven by a bench current source into ctl and loaded by ten buffer-like stages with 50 fF each, it ran far too fast at the current the DAC gives at mid-code (tt, schematic, scratch deck):

| ctl current | Frequency |
|---|---|
| 200 uA | 472 MHz |
| 416 uA | 805 MHz |
| 650 uA | 1033 MHz |

## Cause

We had sized the stage current for tap nodes of about 40 fF. The real tap node (next stage, keeper, buffer input, reset and dummy drains) is much lighter, so the stage delay at a given current was about 60 % of the estimate. The curve also showed that frequency grows as roughly the 0.8 power of current, not linearly.

## Fix

- The diode was raised to m=25, so each starve device carries 4/25 of the ctl current.
- The DAC offset was set to 48 coarse units, which puts mid-code (64, 32) near 500 MHz and still keeps the coarse LSB below 1 % of the frequency.
- With the real samplers, retimer and divider as loads, mid-code now reads 495 MHz at tt in the ring bench.
