# Slice: power at the typical corner

## What was seen

The detector bench at tt (`signoff sim signoff/tatrec.toml detector --corner tt`, schematic) gave power_uw of 369 for the slice as it stood, against the plan's 300 uW per slice.

## Cause

We split the slice supply by device group in a scratch copy of the shortened detector deck at tt (four cycles, with the bench loads of slice-bench-loads.md, so its totals run about 7 uW above the full bench). The samplers' cores and port drivers take most of it.

| Group | Slice as it stood | Slice now |
|---|---|---|
| data sampler core (input pair, cross pair, precharge, tail) | 66 uW | 56 uW |
| edge sampler core | 70 uW | 56 uW |
| data sampler inverters and port drivers | 72 uW | 84 uW |
| edge sampler inverters and port drivers | 42 uW | 45 uW |
| valid gates, AND gates, next_low inverters | 79 uW | 55 uW |
| next inverters | 11 uW | 10 uW |
| latches and output gates | 37 uW | 38 uW |
| clock inverter | 11 uW | 11 uW |
| total | 388 uW | 355 uW |

In the core the pair drains swing the full supply every cycle. The data ports drive 20 fF of wire, the retimer and the previous slice, whose input gates grew from 11.3 um to 16.3 um with this round.

## What was tried

| Change (shortened deck, scratch) | Power | Effect on the vote delay at ss | Kept |
|---|---|---|---|
| own_valid NAND and inverter removed, DV folded into two small AND gates | 12 uW less at ss | 36 to 92 ps faster | yes |
| output gates sourced from a local clock rail | 14 uW more at ss | 8 ps faster | no |
| input pair 24u to 16u at 0.15u | 27 uW less at tt | none | yes |
| EV pull-up 6u to 4u, DVX pull-up 6u to 5u | 11 uW less at tt | 5 ps slower | no |

The narrower input pair costs offset (5.70 mV sigma over 30 samples at tt, against 5.25 mV before) but no t_cq, since the latch and the inverters after it now set t_cq. It also takes a third off the gate load that each CTLE output sees through ten samplers.

## Result

The full detector bench at tt (`signoff sim signoff/tatrec.toml detector --corner tt`, schematic) gives 347.9 uW, against 369.4 uW before. The plan's 300 uW is not met after these attempts and stays open. A further cut would have to come from the port drivers or a smaller input pair, and each costs delay or offset that the specification's rows need more.
