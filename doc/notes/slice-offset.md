# Slice: sampler offset, first attempt

## What was seen

The first mismatch run of the sampler bench (spice/sampler.sp, schematic, tt, 30 samples) gave an offset sigma of 8.4 mV, over the specification's 8 mV and well over the 6 mV that the margin budget assumes. The input pair was 12 um by 0.15 um and the cross-coupled NMOS 2 um by 0.13 um.

## Cause

Runs with the mismatch switched off on all but one group of devices (mm_ok=0 on the others, 10 samples each) put the input pair at about 5 mV and the cross-coupled NMOS at 7 to 10 mV. The cross NMOS sees the full swing of the pair drains, and its small area (0.26 um2) gives about 7.6 mV of threshold sigma per device.

## Fix

- The input pair was widened to 24 um by 0.15 um at the same tail. Its overdrive drops, so the gain before the latch takes over rises and the cross pair is divided down more.
- The cross NMOS went to 3 um by 0.25 um.

A 15-sample check gave 5.5 mV, at a cost of about 20 ps of t_cq at ss. The current 30-sample result is in slice-detector.md.

## Later change

The input pair later went to 16 um by 0.15 um to save power (slice-power.md). The sampler bench at tt (`signoff sim signoff/tatrec.toml sampler --corner tt --samples 30`, schematic) then gave an offset sigma of 5.70 mV over 30 samples, against 5.25 mV with the 24 um pair.
