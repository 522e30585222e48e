# Pump step per pulse at ff

## What was seen

At ff the ringcodes bench and the model's fit disagree on which pump unit is the stronger. The ringcodes record
(clock_corners_ringcodes in doc/runs, made by `make clock-corners`, schematic, with the slices and retimer on the
phases as the deck stood then) gives a phase step of 5.75 ps for one 400 ps UP pulse and 7.95 ps for DN. The model
bench's fit at ff (record model_fits in doc/runs, made by `make fits`, schematic block runs) has pump_up_pct 1.82 %
and pump_dn_pct 1.64 %, so the model's step per vote at 20 mV is 8.13 ps UP and 7.31 ps DN.

The two benches drive the same unit 0 in different ways.

| | ringcodes bench (ring_codes.sp) | model bench (ring_point.sp) |
|---|---|---|
| code, ring at ff | 64/32, 519.7 MHz | 58/40, 499.2 MHz |
| pump input | one 400 ps pulse at 5 ns, then held from 14 ns | UP held from 9 ns, DN held from 15 ns as UP is released |
| step | 7th ph0 rise of the pump run against the 7th rise of the separate mid-code run | detector width at vdd/2 times the held fraction |
| held fraction | two periods from 15 ns against the mid-code run | two periods from 1.5 ns after each change against the run's start |
| time step | 20 ps at most | 20 ps at most, ph0 resampled to 20 ps |

Both decks now load each phase with 44 fF. When the two records were made, both decks still carried the slices and
retimer. Every pump input goes through 200 ohm with 50 ps edges.

## Cause

Neither record measures the pump cleanly. Both read the phase from one or two ph0 edges of a run with a 20 ps maximum
step, and a buffered ph0 edge is interpolated between points up to 20 ps apart.

- Two runs at 64/32 with no pulse at all, which differ only in the PWL breakpoints at 5 ns, put the same ph0 edge
  up to 1.4 ps apart with the capacitors and 2.4 ps apart with the slices and retimer.
- After a pulse, the step read edge by edge scatters with a standard deviation of 1.0 ps. The ringcodes step is a
  single edge against another run, and its error is as large as the 2.2 ps between UP and DN in the record.
- The model bench's base window starts while the ring's period is still 0.5 ps short, and each change window
  starts before its first period has settled. DN is held as UP is released, and ctl has twice the swing to settle
  there. At a 5 ps step this reads both fractions about 0.025 % low, and the 20 ps grid adds up to 0.1 % either way.

We measured the step with a scratch deck under build/runs/pump_ff/scratch, which is not kept in the repository. It is
the ringcodes netlist at ff (schematic) with one pulse each way and a reference run whose pulse has zero amplitude,
so the three runs share their breakpoints. The step is the mean over every rising edge of the ten phases from 8 to 30
ns. The ringcodes bench was also rerun at ff on the present deck (build/runs/pump_ff).

| Reading at 64/32, ff, schematic | UP (ps) | DN (ps) |
|---|---|---|
| ringcodes bench rerun, rise 7 against the mid-code run, capacitors | 7.44 | 6.97 |
| rise 7 against the matched reference, 20 ps, capacitors | 8.00 | 6.41 |
| rise 7 against a mid-code reference, 20 ps, slices and retimer | 7.26 | 5.21 |
| rise 7 against the matched reference, 20 ps, slices and retimer | 5.40 | 7.07 |
| mean of 114 edges, 20 ps, capacitors | 7.26 | 7.11 |
| mean of 114 edges, 20 ps, slices and retimer | 7.18 | 7.13 |
| mean of 114 edges, 5 ps, capacitors (standard deviation 0.04 ps) | 7.17 | 7.03 |

Read on one edge, the same circuit gives DN up to 2.1 ps below UP or 1.7 ps above it. Averaged or at a 5 ps step the
two pulses agree within 2 %, and the slices and retimer change neither by more than 0.1 ps. The record's DN step of
7.95 ps therefore comes from the measurement. Note also that ring_codes.sp passes tc_mid to the pump runs through
`set`, which keeps six digits and rounds it to 0.1 ps (7.41 and 7.00 ps in the rerun with the full value).

At the model's lock code the runs at a 5 ps step give the figures below (scratch decks c58f40, w250 and w450,
schematic, capacitor load).

| Figure at 58/40, ff | UP | DN |
|---|---|---|
| step of a 250 ps pulse (ps) | 4.80 | 4.80 |
| step of a 400 ps pulse (ps) | 7.61 | 7.39 |
| step of a 450 ps pulse (ps) | 8.49 | 8.21 |
| held fraction, 8 to 30 ns (%) | 1.796 | 1.689 |
| effective width of a 400 ps pulse, step over held fraction (ps) | 424 | 437 |
| model bench's windows on the same circuit, 20 ps (%) | 1.805 | 1.582 |
| model bench's windows on the same circuit, 5 ps (%) | 1.772 | 1.664 |

The copy of the model bench's pump run gives exactly the ff pump figures of the block runs in record lane_common_mode
(1.8048 and 1.5822 %). The held UP current is 6 % above DN, as the model has it, but a DN pulse adds more charge
through its switching. It moves the phase 0.58 to 0.63 ps beyond its held fraction times its width, against 0.31 to
0.43 ps for UP (34 to 38 ps of held current against 17 to 24 ps). A 400 ps pulse therefore moves the phase only 3 %
less for DN than for UP. Both held fractions are 6 % higher at 58/40 than at 64/32 (1.70 and 1.60 %), because the DAC
current is lower. The two benches' held figures differ by that much before any window error.

## Model at ff

The model's step per vote is the pulse width times the held fraction (phase_step_per_vote_s). It misses the
switching charge, and its DN fraction came from the bench's windows. We ran the model on the ff fit
(tests/cases/fit_ff.json) with only the two pump fractions changed. The last row takes the measured step of a 447 ps
pulse (the detector's width at 20 mV) divided by that width, which is the circuit's step at 20 mV.

| Pump fractions UP / DN (%) | Step per vote at 20 mV, UP / DN (ps) | Hold range fast / slow (%) | Limit cycle (ps pp) |
|---|---|---|---|
| fit, 1.820 / 1.636 | 8.13 / 7.31 | 0.98 / 1.09 | 55.2 |
| held over 22 ns at 5 ps, 1.796 / 1.689 | 8.02 / 7.55 | 1.02 / 1.08 | 54.4 |
| step of one pulse, 1.886 / 1.822 | 8.43 / 8.14 | 1.09 / 1.13 | 56.6 |

These are model figures, on the fit from schematic block runs with pump fractions from the scratch runs. At ff the
model understates the DN step by 10 % and the UP step by 4 %. Its hold range of 0.98 % is on the safe side of the
1.09 % that it gives with the measured steps, and its integral gain (0.064 in FINE) is about 11 % high, also on the
safe side. The limit cycle grows by 1.4 ps and already misses its allowance at ff. The lane rests on the ss hold
range (0.56 %), and no row changes. The same single-edge reading and the same windows are used at tt and ss, where
they were not measured again.

## Fix

No figure of the chip changes. The fix is in the benches and the model.

- The ringcodes bench must take the pump step against a reference run with the same breakpoints, averaged over
  the edges from 3 ns after the pulse, at a 5 ps maximum step, and must keep tc_mid as a vector. Its held
  figures need the same step and at least six periods.
- The model bench should hold UP and DN apart, with the pump released between them, and measure each over at
  least six periods at a 5 ps maximum step.
- The fit should carry the step of one pulse each way at the lock code, so that the model adds the switching
  charge to the width times the fraction.

Until then the ff step per vote and hold range in Lane model (section Results) are lower bounds, and its ff limit
cycle reads 1.4 ps low. The ringcodes record's pulse steps must not be read as an UP and DN mismatch, which settles
the open point at ff in Charge pump step per vote (section Bench figures).
