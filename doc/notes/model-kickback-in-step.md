# Sampler kickback in the model's step response

## What was seen

The first model bench on the measured fits (`make fits`, record doc/runs/model_fits.txt, schematic block runs) gave
a jitter tolerance of 0.2 UIpp at tt, against 4 UIpp at ss and ff and the specification's 0.3 UIpp. The 0.3 UIpp
step failed on one bit error in 9993 bits with no slip, and the sample that failed sat 3 ps from the middle of its
bit in a run of seven ones. Its line voltage before the slope correction was 99 mV, and the slope at that instant
was -5.9 mV/ps, as steep as a data transition, with no transition within 1.2 ns.

## Cause

The CTLE step (ctle_step.sp) runs with the ten slices clocked, so the output carries the samplers' kickback, about
17 mV peak to peak at tt with edges near 2 mV/ps. The bench took out one clock period of ripple measured before the
step. After the step the kickback changes shape (the regenerating side of each StrongARM changes with the input's
sign), so up to 48 mV of ripple stayed in the step response, through the run's last 20 ns. The model adds one step
response for every transmitted edge, so it laid that ripple down again at every edge, at times tied to the data
instead of the sampler clocks. Spikes from several edges lined up under one sample.

## Fix

- Around the transition the ripple is now blended from the clock periods before the step and the last four
  periods of the run (with their line taken out), by how far the step has gone.
- From 1.5 ns past the mid crossing the step is the average over one clock period, which removes every harmonic of
  the ripple. The response left there is the 18 ns pole and barely changes within 2 ns. The run is cut half a
  period short, so every average is whole.
- The bench prints the ripple before and after the step (ctle_kickback_mv_pp, ctle_kickback_after_mv_pp).

On the same block runs the largest slope more than 1.5 ns past the crossing fell from 2.1 to 0.14 mV/ps at tt, and
the controller around the model passed the jitter staircase to 6, 4 and 8 UIpp at tt, ss and ff (scratch reruns of
the training on refitted copies). tests/test_blocks.py checks the removal on a synthetic step whose spikes change
with its level. The figures that stand are those of the model bench in the README.
