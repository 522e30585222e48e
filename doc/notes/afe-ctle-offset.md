# CTLE output offset

## What was seen

The front end was run 30 times at tt with the kit's MOS and resistor mismatch libraries (mos_tt_mismatch and res_typ_mismatch) and fixed seeds 1 to 30, at boost 3 with both inputs at 0.8 V through 50 ohm. This was a scratch deck on the schematic netlists with the same loads as spice/ctle.sp. With the first sizes (loads 2 um x 2.8 um, tail units 6 um / 0.3 um) the differential offset at the second stage output had a sigma of 7.2 mV. The lane voltage budget allows 4 mV.

## Cause

Runs of 20 seeds with one kind of mismatch at a time split the offset about evenly. MOS mismatch alone gave 4.8 mV and resistor mismatch alone gave 4.8 mV. Each load carries 0.36 V, so a small load resistor mismatch shows up directly at the output.

## Fix

| Change | MOS only | Resistors only | Both, 30 seeds |
|---|---|---|---|
| first sizes | 4.8 mV | 4.8 mV | 7.2 mV |
| loads 4 um x 5.9 um, tail units 10 um / 0.5 um | 4.7 mV | 2.3 mV | 5.4 mV |

The larger loads halved the resistor part. The larger tails did almost nothing, so the MOS part comes from the input pair. The first stage output alone has 4.2 mV sigma.

A pair of 100 um / 0.18 um was tried to cut its mismatch, but the peak at ss fell to 1.21 GHz and the first stage output common mode to 0.68 V, so it was not kept.

## Status

The front end stays at 5.4 mV sigma, which is above the 4 mV line of the lane voltage budget. The 30 samples were not run through signoff. The bench prints ctle_offset_mv, which reads 0 without mismatch.
