# Slice: the data sampler's offset at ff_hot

## What was seen

With the edge sampler's keepers drawn, the recorded run of the sampler bench at ff_hot (`make crossed CROSSED_BENCHES=sampler CROSSED_CORNERS=ff_hot`, 30 samples, extracted slice) gave an untrimmed offset sigma of 10.33 mV for the data sampler against the 8 mV row, and CI gave 7.18 mV at tt (run of d9e1ff7). In the same samples the edge sampler, whose cross pairs were already doubled, spread 5.39 mV at ff_hot.

## Cause

The data sampler still had a single cross NMOS pair of 3 um by 0.25 um. Near balance its threshold mismatch adds to that of the input pair, and at 110 C with 1.14 V the pair sits closer to threshold, where a given threshold mismatch weighs more. Doubling both cross NMOS in the extracted netlist alone (6 um in two fingers, wiring as drawn, same mismatch draws) brought ff_hot to 7.25 mV.

## Fix

The data sampler now takes the edge sampler's arrangement without its keepers: cross NMOS 6 um by 0.25 um in two fingers, cross PMOS 2 um, latch precharge 1.6 um and pair-drain precharge 1 um, so that the heavier latch nodes still precharge within the low clock phase at ss. On the extracted slice the untrimmed offset sigma is 4.34 mV at tt and 5.83 mV at ff_hot (30 samples each; `signoff sim signoff/tatrec.toml sampler --corner tt --samples 30` and the recorded run doc/runs/crossed_sampler.txt). t_cq at ss went from 344.4 to 323.9 ps at 20 mV and from 403.2 to 374.5 ps at 6 mV (nominal runs), and the detector delay moved with it (slice-regeneration-keepers.md).

The edge sampler's own offset is not a row, since the bench's offset is the data sampler's, but the same runs give it 6.11 mV sigma at tt and 7.85 mV at ff_hot. Its keepers are small devices that act at the balance point, so their mismatch counts, and the trim will have to cover both samplers.
