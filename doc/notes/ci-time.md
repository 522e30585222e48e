# CI time

## What was seen

The plan asks for a clean-clone `.ci/run` within 30 minutes on 8 cores. These are the clean-clone runs on this
machine since the controller, the model and the handed codes came in, each with an empty HOME:

| Run | Commit | Whole run | Spec group | Faults | Changed before the run |
|---|---|---|---|---|---|
| 1 | fbc8fae | 99 min | 70 min | 28 min | controller, model and lane with handed codes (machine shared with other simulations) |
| 2 | fd20c3c | not seen | 52 min | not seen | ring bench cut to the end codes and mid-code |
| 3 | 47cfb0d | 76 min | not kept | not kept | docs and open list only (the CI of that stop) |
| 4 | d18bf2d | 31.2 min | 23.4 min | 7.1 min | ring runs with the phases loaded by capacitors, detector decks with a 10 ps step cap, 224 bits a lane run, logic cases in four groups |
| 5 | 059c545 | 31.6 min | 23.3 min | 7.5 min | comparison from 14 ns after the data starts, 194 bits a lane run |
| 6 | 0b06ff9 | 31.2 min | 22.8 min | 7.4 min | model bench runs and the lane's ring check niced |
| 7 | d0e1d09 | stopped | | | the CTLE step niced less than the other block runs: the DAC sweeps ended last, and the lanes' block runs and training took 5.9, 7.2 and 8.4 minutes at tt, ff and ss against 5.4 to 5.7 in run 6, so the run was stopped in its spec group |
| 8 | 64e2535 | 31.1 min | 22.5 min | 7.7 min | that change taken back; the pump run starts beside the CTLE step (57a719c) |
| 9 | 504ed25 | 32.8 min | 25.0 min | 7.0 min | logic bench checks of its case groups only; the same benches as run 8 |
| 10 | 38e6740 | 39.8 min | 30.4 min | 8.6 min | the detector slice extracted from its layout in every bench that holds a slice, and signoff/tatrec_slice.toml run beside signoff/tatrec.toml |
| 11 | 34b8314 | 42.1 min | 32.0 min | 9.2 min | layout script tidied with an identical extraction, fault patches rebased, docs; the same figures as run 10 |
| 12 | 5e43b54 | 41.7 min | 31.9 min | 8.8 min | the controller's flow bench on 2 threads, and the margin bench (not run by CI); the same lane figures as run 10 |
| 13 | 29d242e | stopped | | | the flow left to count its own cores: it routed on one thread, since nproc follows signoff's OMP_NUM_THREADS |
| 14 | 32c4ac6 | 41.6 min | 31.0 min | 9.6 min | the flow niced on 8 threads; the same figures as run 12 |
| 15 | d82a38a | 42.3 min | not seen | not seen | docs only (the CI of that stop, total from its report) |
| 16 | fc9387c | 51.0 min | 41.4 min | 8.6 min | code-step bench across every segment boundary (18 changes against 8), lane deck with the in-deck probe and a 10 Gohm shunt; the machine was shared with four recorded lane runs for the first 45 minutes |
| 17 | a851bd3 | 44.5 min | 34.9 min | 8.4 min | constants of the benches shared, decks unchanged; the machine to itself; the same figures as run 16 |

## Cause

A clean-clone CI run is the spec group and then the faults. The spec group lasts as long as the slowest lane bench,
which measures its blocks (about 6 CPU minutes) while every other bench starts beside it, then simulates the whole
transistor lane: 94.6 ns of it in 12 to 17 minutes, ff the slowest. signoff then gives each of the three faults a
third of the cores, two corners at a time, so the pump fault runs the model bench twice in a row.

Before this work the ring runs carried the five slices and the retimer on their phases, the model bench's and the
lane bench's block runs together held 21 or more simulations against the three lane transients, the detector decks
stepped at 2 ps, and the lane sent 254 bits and compared from 20 ns.

## Fix

- Ring runs load the phases with 44 fF each (model-ring-phase-load.md): 4 times faster, the lane's own ring check
  keeps the slices.
- The detector decks cap the internal step at 10 ps (0.9 ps on the delay at tt): 4 times faster.
- The lane sends 194 bits and compares from 14 ns after the data starts, 150 bits compared at every corner.
- The logic bench runs its cases in four groups side by side.
- The model bench's runs and the lane's ring check are niced by 10, so the lane transients keep their cores. Within
  the block runs all keep one niceness (run 7).
- The pump run starts as soon as the DAC sweeps and ring points are in, beside the CTLE step.

Runs 4 to 8 print the same figures where their benches are the same, and every row but the flow rows is met in
each. The aim of 30 minutes is still missed by about a minute after these attempts, and stays on the open list.
What is left is the lane transient itself. Fewer bits than 150 compared would leave the prbs_bits row no room for a
later hold word, and the model bench's CTLE step (about 90 s alone) sets the length of each fault round.

Run 10 is the first with the extracted slice. Each slice now holds 176 devices (fingers drawn apart) and about 700
capacitors where the schematic had 114 devices, and the lane transients and the model bench's detector runs grew
with it: the spec group took 30.4 minutes against 22.5 to 25.0 before. The slice's own configuration ran beside it
and ended within the spec group. Read from the run folder's file times: the lanes' block runs took 9 minutes
(5.4 before), since the two detector benches (the lane configuration's and the slice's, 9 minutes a corner on the
extracted slices) and the 30 sampler samples ran beside them; the lane transients then took 16.5 to 20 minutes, ff
the longest; and the niced model benches ended last, a minute after the ff lane.

Run 12 is the first with the flow bench. signoff starts the benches in the order of their rows, so the flow got its
slot 14.7 minutes into the spec group, when the ring bench at ff ended, and its 17.3 minutes on 2 threads ended the
spec group 8.4 minutes after the last lane transient (12:48 against 12:40) and 6 minutes after the last model bench.
The lanes themselves took as long as in run 11. The flow now runs niced on every core (flow-timing.md), where it
took 9.1 minutes alone.

In run 14 the flow ran from 16.4 to 31.0 minutes after the start of the spec group's benches, on 8 threads niced by
10. It ended 1.3 minutes after the last model bench, but its threads took cores from the lane transients and the
model benches while they ran: the ff lane ended at 26.3 minutes against 23.5 in run 12, and the model benches at
29.8 against 26.0. The spec group came down by 0.9 minutes only. The CI is bound by the CPU that all its benches
need on 8 cores, and the flow adds about 26 CPU minutes to it.

Run 16 cannot be set against run 14, since four recorded lane runs (the mismatch target's three lanes and the
late-start lane) held up to 20 more simulations on the same 8 cores while its spec group ran. The code-step bench
now takes about 10 minutes a corner on one core against 4 before, beside the lanes. Run 17, with the machine to
itself, took 44.5 minutes against 41.6 for run 14.

The run of 074aaa1 added signoff/tatrec_pvt.toml (ring and detector at ss_cold and ff_hot, about 10 minutes) beside
the other two configurations and took 47.4 minutes (spec group 38.1, faults 8.2), while `make crossed` ran the
code-step bench at the six crossings at low priority on the same machine. The run of babb99c, alone on the machine, took 45.3 minutes (spec group 34.8, faults 9.4).

The run of d9e1ff7 (the edge sampler with keepers, the bias start-up, the calibration zero) took 23.5 minutes on 8 cores with the machine to itself, measured with /usr/bin/time around `.ci/run` on a clean clone with an empty HOME: 9358 s of user and 77 s of system time, 157 CPU minutes in all. The lane configuration's spec group took 18.7 minutes and its faults 4.2, the slice's configuration 4.4 minutes of spec and the PVT configuration 4.4. Why the wall time is about half that of the runs before was not analysed; no row, corner or sample count was cut. The sampler bench's 30 mismatch samples at tt ran for 1434 s in all (the sum over their run folders of the time from the first file written to the last), about 24 single-thread minutes while every core was busy, so at most about 15 % of the run's CPU. A sample now runs the offset ramp, the clock-to-output steps and two held-input transients for the regeneration time constants.

The try before it (bd5beb5) failed in the lane configuration's faults: the patch of the dropped clock gate no longer applied to the slice's schematic once the keepers moved its lines, and signoff reports a patch that does not apply as an error. The patch was rebased on the new schematic and the fault checked by hand on a patched copy (28 glitches at tt, so spec:detector_glitches fails as it must). The stop before that failed because the upper levels had gained the trim lines while the slice had not, so every lane deck stopped on its netlist.

The run of 0a6741e, with the data sampler's doubled cross pairs, was green: 23.7 minutes on 8 cores and 162 CPU minutes (9631 s user, 81 s system). For its last 20 minutes scratch simulations at nice 15 shared the machine. The sampler bench's 30 samples ran for 1678 s in all by the same reckoning, about 28 single-thread minutes, so at most about 17 % of the run's CPU.

The run of ab505cc (the same circuits, the sampler deck's regeneration written as one loop) was green in 29.0 minutes and 200 CPU minutes (11969 s user) with the machine to itself. Why it took a quarter more CPU than 0a6741e was not analysed.

The run of 34fec48 (the samplers' six-bit offset trim, the trim search and residual in every sampler sample, and the trim bench at tt, ss, ff, ss_cold and ff_hot) was green in 30.5 minutes and 226 CPU minutes (13447 s user, 102 s system) on 8 cores with the machine to itself, measured with /usr/bin/time around `.ci/run` on a clean clone with an empty HOME. The sampler bench's 30 samples at tt ran for 3391 s in all by the reckoning above (the sum over their run folders of the time from the first file written to the last), about 57 single-thread minutes, so at most about 25 % of the run's CPU; a sample now adds the seven transients of the trim search and the residual ramp to the offset ramp, the clock-to-output steps and the two held-input transients. The trim bench's three nominal runs in the lane configuration took 423 s by the same reckoning (about 3 %).


The run of b52f832 (every leaf cell drawn by hand, with the ring stage, pump unit, DAC driver and switch, sampler core and trim bank as sub-cells, and the ring and retimer benches as plain decks) was green in 29.6 minutes and 215 CPU minutes (12792 s user, 96 s system) on 8 cores with the machine to itself, measured the same way. Every row gave the figure of the run of 34fec48 (detector 785.5 ps at ss, sampler offset sigma 5.451 mV, residual 0.527 mV, code step 45.9 ps at ss), as the flat cells' netlists are unchanged and the slice is simulated from its layout.

The run of fa5eb14 (the same cells, the ring decks on the code_bits subcircuit) was green in 25.5 minutes and 187 CPU minutes (11111 s user, 83 s system) by the same measure, with the same rows and figures. Why it took 28 CPU minutes less than the run of b52f832 was not analysed.

The run of a57c3c0 (the slice with the vote-node reset, and its detector bench clocked through the lane's phase buffers with the whole retimer on the phases) failed in its faults, because the last pulse of the dropped-clock-gate fault at ss was still high when the 65 ns run ended, so the row had no value (doc/notes/slice-stale-vote.md). It took 78.6 minutes and 521 CPU minutes of user time. The commit after it put the retimer's latches and flops alone on the slices' nets, which halved the detector deck's run time (doc/notes/slice-stale-vote.md). The detector bench is about a quarter of the run, so that accounts for only part of the difference, and the rest was not analysed.

The run of 3d73314 (that bench, run 1 ns past its last case) was green in 32.9 minutes and 243 CPU minutes (14499 s user, 108 s system) on 8 cores with the machine to itself, measured the same way. Summed over the run folders, each from its first file written to its last, the sampler bench's 30 samples ran for 60 minutes, the detector bench for 67 (24.8 in the lane configuration, 16.8 in the PVT configuration and 25.3 in the slice's), the lanes for 54, the model benches for 30, the trim bench for 23 and the code-step bench for 21, out of about 282 in all. These are wall-clock spans with up to 30 processes on 8 cores, so the shares are rough.
