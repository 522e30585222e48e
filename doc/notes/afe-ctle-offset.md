# CTLE output offset

## What was seen

The output offset bench (spice/ctle_offset.sp, schematic, tt, 30 fixed-seed samples of the kit's MOS and resistor mismatch) gave a sigma of 5.93 mV on the sizes of the first lane:

    signoff sim signoff/tatrec.toml ctle_offset --corner tt --samples 30

The pair was 70 um / 0.13 um, the loads 4 um x 5.9 um and the tail units 10 um / 0.5 um. The lane voltage budget allows 4 mV. Earlier scratch decks on the same netlists had given 5.4 mV over seeds 1 to 30, and 5.65 mV over 120 seeds. The bench draws its samples in another order, because it also loads the capacitor and HBT mismatch libraries, so the two sets of 30 samples differ.

## Cause

We switched the mismatch off on every device group but one (mm_ok=0 on the others, scratch decks, 60 seeds each, output sigma):

| Group | First sizes |
|---|---|
| input pairs | 3.86 mV |
| tails | 2.67 mV |
| loads | 2.25 mV |
| all | 5.48 mV |

The pair dominates, and doubling its width at 0.13 um changed nothing (3.81 mV at 140 um). The kit draws a length error of 2 nm sigma per device that does not scale with area, so at 0.13 um it sets the pair mismatch through the threshold roll-off and the current factor. A 140 um / 0.26 um pair gave 1.22 mV. The tails matter as much as the loads because the split tails feed their current error straight into the outputs through the pair.

## Attempts

Offsets are from scratch decks over the seed counts given, and from the bench where marked. Peaking is per stage at boost 3, taken from the two-stage figure.

| Attempt | Sizes | Output sigma | Other figures |
|---|---|---|---|
| 1 | pair 100 um / 0.18 um, first loads and tails | not run through the bench | peak at ss moved to 1.21 GHz and the first stage output fell to 0.68 V at ss, so it was dropped |
| 2 | pair 100 um / 0.18 um, tails 20 um / 1 um x 20, loads 8 um x 11.8 um | 3.01 mV (400 seeds) | second stage peaking 8.4 dB at tt, over the 8 dB line |
| 3 | pair 100 um / 0.2 um, tails 20 um / 1 um x 19, loads 8 um x 11.8 um, MIM units 16.5 um | 2.52 mV (bench), 2.60 mV (400 seeds) | peaking 6.9 to 7.4 dB a stage at tt, ss and ff |

Attempt 3 is kept. The longer pair lowers the DC gain a little, so the boost MIM units went from 18 um to 16.5 um to bring the second stage back under 8 dB. One tail unit fewer keeps the stage at 2.2 mW. The tail reference was changed at the same time (see the note "CTLE common mode at the crossed corners"), which leaves the offset at 2.55 mV over 200 seeds. The share of each group with the kept sizes (200 seeds) is 1.88 mV for the pairs, 1.51 mV for the tails and 1.03 mV for the loads.

The cost is a smaller eye at the CTLE output in our scratch eye deck (the channel model, the bench driver with PRBS7 and 120 fF on each output), at 231, 231 and 237 mV at tt, ss and ff against 254, 360 and 238 mV before. These stay above the plan's 150 mV at typical and 110 mV at slow.

## Status

The bench prints 2.52 mV at tt, which meets the 4 mV line. With 30 samples the estimate itself spreads by about 13 %, so a change of seed order can move it by a few tenths of a millivolt. At the crossed corners the same bench gives 2.6 mV at ss_cold (doc/crossed-corners.md).
