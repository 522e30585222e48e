# Slice: the held edge sampler at ss_cold

## What was seen

The detector bench at the crossed corner ss_cold (ss, 1.14 V, -20 C, wcs passives) on the extracted slice (`signoff sim signoff/tatrec_pvt.toml detector --corner ss_cold --out build/det-cold/run1`) gave no figure, because the post script refused the edge hold run. It required both held ports below half supply for at least 300 ps in every cycle. On the schematic they had been low together for 226 to 276 ps (doc/crossed-corners.md). On the extracted slice they never fell below half supply at all.

## Cause

The fixture holds the sampler. The hold runs of that deck and of the extracted tt and ss decks (build/hold-margin) were repeated with the edge sampler's inner nodes recorded (scratch, build/det-cold/scratch/probe). In every run the two latch nodes stay within 0.2 mV of each other and settle at the balance point, 0.45 to 0.48 V. What changes with the corner is what the first inverters (2u/1u) make of that level.

| Held edge sampler, extracted | tt | ss | ss_cold |
|---|---|---|---|
| latch nodes, settled | 0.48 V | 0.45 V | 0.47 V |
| decided-side peak (edge_zero, edge_one) | 1.16, 1.11 V | 0.85, 0.77 V | 0.60, 0.56 V |
| held ports, lowest | 0 V | 0 V | 0.85, 0.97 V |
| both ports below half supply, per cycle | 710 to 750 ps | 500 to 560 ps | 0 ps |
| largest port difference | 0.32 V | 0.29 V | 0.14 V |
| EV peak | 0.75 V | 1.04 V | 0.10 V |

At ss_cold the balance point sits at the switching threshold of the edge sampler's first inverters, so their outputs creep up to about 0.6 V by the time clk_e falls and never reach the port inverters' threshold. Both ports stay high, which the valid gate reads as precharge, and EV stays low. The data sampler's first inverters (4u/1u) switch well above the balance point, so with the data sampler or the neighbour held the ports still fall together at ss_cold (600 to 630 ps per cycle, at most 0.07 V apart). At ff_hot the held edge ports are low together for 862 to 872 ps (build/det-cold/ff_hot1).

The 300 ps rule therefore measured how far a held sampler's ports fall, which depends on the first inverters against the balance point. It did not measure whether the sampler decided. It is a bench fault.

It also missed the case it was meant to catch. A scratch copy of the tt edge hold run (extracted) replaced the tie by a switch that opens from 5.75 to 6.5 ns. Both ports were low together for more than 400 ps in that cycle, then eb rose to the full supply while e stayed low. The old script accepted this run with 0 false votes.

## Fix

benches/detector_post.py now refuses a hold run if the two held ports are ever more than half the supply apart, at any sample of the run. A decision drives one port to each rail, while a held sampler's ports move together, high or low, whatever the corner. The run must still hold one complete data clock cycle.

tests/test_detector_post.py gained two cases, synthetic tables shaped after those runs:

- a late decision (both ports low together for 0.5 ns, then one rises to the supply) must be refused;
- held ports that stay high (0.85 and 0.97 V, as in the edge hold run of build/det-cold/run1) must be accepted with 0 false votes.

The synthetic case of a sampler that decides in every cycle is still refused.

With the new rule the ss_cold bench gives a figure (build/det-cold/run2, extracted). It gives 0 glitches, 0 false votes and 0 cycles with both UP and DN. Note that at ss_cold the edge hold run covers only the state with both ports high. The state with both ports low is covered there by the data and neighbour hold runs, and at the other corners by the edge run as well.

## After the edge cross pairs were doubled

The edge sampler's cross pairs and precharge devices were then doubled for the vote delay at ss_cold (slice-cold-delay.md), which leaves its balance point where it was. The hold runs on the new extracted slice keep the pattern above.

| Hold run, extracted | ss_cold (build/det-cold/run5) | ff_hot (build/det-cold/ff_hot4) |
|---|---|---|
| edge held, both ports below half supply per cycle | 0 ps (ports stay above 0.88 V) | 806 to 826 ps |
| data held, both ports below half supply per cycle | 620 to 630 ps | 1050 ps |
| neighbour held, both ports below half supply per cycle | 600 to 618 ps | 1040 to 1050 ps |
| largest port difference in any run | 0.12 V | 0.26 V |
| false votes | 0 | 0 |
