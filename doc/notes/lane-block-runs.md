# Model bench block runs

The model and lane benches (benches/lane.py) measure the blocks at their corner before the model is fitted. Every
run is a plain deck in spice/ that the bench heads with the corner's models and cells and runs in a folder of its own.
The seven first runs go side by side, and the pump run at the code nearest 500 MHz follows them.

| Deck | What it gives the fit |
|---|---|
| dac_sweep.sp | DAC output current into the held ring at every coarse code (fine 32) and every fine code (coarse 64), as two runs |
| ring_point.sp | ring frequency at coarse 32, 64 and 96 (fine 32) and at the code nearest 500 MHz, where one pump unit is then held on UP and DN in turn, the phases loaded by the clock inputs' capacitance (model-ring-phase-load.md) |
| ctle_step.sp | differential CTLE output for a transmitter step through channel, pads and termination, loaded by the five clocked slices |
| detector_pulse.sp | UP/DN widths at 200 mV and 20 mV and the edge clock to UP/DN delay at 20 mV, one slice with its neighbour |

The lane bench then runs ring_point.sp once more at the handed codes with the five slices and the retimer on the
phases, beside the lane itself, and prints the error of that ring against 500 MHz.

## Ring as DAC current and four points

A sweep of the loaded ring over every eighth coarse code, as first planned, needs 17 or more transients of the ring
block. The ring bench's block (clock generator, five slices, retimer) runs at about 4.7 CPU seconds per simulated ns
at tt, so that sweep alone would have cost 15 CPU minutes a corner, twice over (model and lane bench). The
ring's frequency depends on the current into its control node alone, so we measure that current at every code with
a dc sweep of the DAC into the held ring (57 s at tt), and the ring only at four codes. The model fits
f = I / (a + b I) through the four points, with the residual interpolated, and reads I for any code from the sweep.
A DAC fault that no single ring point would show, such as a miswired bit, still reaches the model this way.

## What failed on the way

- The first DAC deck stepped the codes with alterparam and a new operating point for each code, 2.4 s a code (5 min
  for 128 coarse codes at tt). Stepping the code sources with alter was still 0.85 s a code. The codes now arrive as
  voltages that a dc sweep steps (spice/code_sources.sp), so each point starts from the last one's solution.
- The first ring points read the frequency between 2 ns and 8.6 ns. At coarse 24 the ring runs near 350 MHz, and only
  two rising edges of ph0 fell in that window, so the run failed. The window now starts at the second rising edge,
  the runs last 10.6 ns and the outer points moved to coarse 32 and 96.
- The clocked slices kick the CTLE output by about 20 mV pp at tt every ring cycle. Taken into the step response, that
  ripple would add up over every transition of a pattern. The step comes after three clock periods, whose average
  was first taken out of the whole run as the kickback. The ripple changes after the step, though, and what was left
  cost a bit error in the model (model-kickback-in-step.md), so the step is now also averaged over one clock period
  from 1.5 ns past its crossing.
- With the steered DAC of the code-step fix the dc sweep grew from 57 s to about 6.5 minutes at ss under a full
  machine, the longest of the first runs. The coarse and fine sweeps now run as two decks side by side.
- The CTLE step response is still rising 20 ns after the step (a pole near 17 ns at tt, from the degeneration
  network). The model's sums need the whole tail, so the part past the run is continued by that pole, fitted on the
  last 10 ns, to the level the symmetric front end settles at. The fit's source says so.
- The first runner waited for its runs in the order they started, so a short run that ended first kept its slot
  until the longest one ended. It now waits for whichever run ends.
- The pump run held UP from 7 ns, and its base window ran from the ring's second rising edge to there. At 500 MHz
  that window held three edges (2.96, 4.96 and 6.96 ns at tt), the fewest the measurement takes, and a trial with the
  pump run at coarse 64 (489 MHz) found only two and stopped the model bench. UP now starts at 9 ns and DN at 15 ns,
  and the run lasts 21.5 ns.
- `make lane-code-offset` stopped at once: signoff hands the offset on as 1.0, and the bench read it as an integer.
  It now reads a decimal and refuses any offset that is not a whole number of coarse steps.
