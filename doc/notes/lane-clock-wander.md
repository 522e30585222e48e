# Lane: recovered clock wander against the model's limit cycle

## What is measured

The lane bench prints the word clock's wander at every corner: the peak-to-peak time-interval error of clk_word
against the transmitter's 4 ns grid over the compared window, from the word where the phase holds to the last
compared bit (word_clock_wander_ps). The model's limit cycle (limit_cycle_ps) is printed by the same bench.
The bench also fits the phase step of each pulse to the word clock's phase changes (measure.vote_response): the
change from one word edge to the next is taken as a drift plus a step for every UP and DN pulse that rose in the
same interval moved earlier by a latency, searched from 0 to 4 ns. This gives the transistor lane's own phase step
per vote (vote_step_up_ps, vote_step_dn_ps), the latency from a pulse to the word edge that shows it, and the drift
of a ring that is off frequency.

## What was seen

On the lanes of the clean-clone CI run of e1c9b9b (extracted slice, 14 compared words), read back with the
bench's new analysis:

| Figure | tt | ss | ff |
|---|---|---|---|
| word clock wander, transistor (ps pp) | 47.8 | 61.5 | 57.6 |
| limit cycle, model (ps pp) | 35.4 | 22.1 | 49.0 |
| phase step per UP / DN pulse, transistor fit (ps) | 8.7 / 9.1 | 5.5 / 5.8 | 10.6 / 10.1 |
| phase step per UP / DN vote at full swing, model (ps) | 6.75 / 6.43 | 4.85 / 4.58 | 8.78 / 7.69 |
| latency from pulse to word edge (ns) | 1.1 | 1.3 | 1.2 |
| drift with no vote (ps a word, earlier negative) | -5.4 | -4.5 | -5.7 |
| rms left by the fit, of 23 to 31 ps rms change a word (ps) | 3.6 | 4.8 | 4.6 |

## What the model leaves out

- The step per vote. The transistor pump moves the clock 1.2 to 1.4 times as far per pulse as the model, which
  takes the pump's share from a unit held on for nanoseconds (ring_point.sp with pump=1) and multiplies it by the
  pulse width. A short pulse carries more than its width's share (doc/notes/model-pump-ff.md).
- The ring's offset in the lane deck. The drift of 4.5 to 5.7 ps a word is the lane's ring 0.11 to 0.14 % fast,
  held by a standing surplus of DN votes, which the model does not see. It came from the lane deck's shunt
  resistance, a bench artefact now removed (doc/notes/lane-ring-in-deck.md).

Scratch runs of figures.limit_cycle_s (model) on the fits of the same CI run, with the pump fractions scaled to the
transistor steps, give 48.0, 24.6 and 59.5 ps pp at tt, ss and ff, and 59.5, 33.1 and 57.5 ps with the ring also
0.15 % fast. The step explains the transistor's wander at tt and ff. At ss the transistor's 61.5 ps stays about
twice the model's, and we have not found why.

## With the lane deck's shunt mended

The lanes of the clean-clone CI run of fc9387c (extracted slice, schematic blocks; the limit cycle from the model),
whose lane deck carries 10 Gohm to ground in place of 1 Gohm:

| Figure | tt | ss | ff |
|---|---|---|---|
| word clock wander, transistor (ps pp) | 53.9 | 50.8 | 62.4 |
| limit cycle, model (ps pp) | 35.4 | 22.1 | 49.0 |
| phase step per UP / DN pulse, transistor fit (ps) | 9.2 / 9.2 | 4.7 / 5.5 | 11.0 / 10.1 |
| drift with no vote (ps a word) | -0.3 | -4.3 | +0.6 |
| UP / DN votes over the compared bits | 37 / 35 | 71 / 74 | 34 / 38 |

The drift at tt and ff and the surplus of DN votes are gone. The wander stays 1.3 to 2.3 times the model's limit
cycle, and the transistor step per pulse stays above the model's at tt and ff. The same bench gave 50.3 and 73.9 ps
in the two mismatch samples at ss (doc/runs/lane_mismatch_ss.txt), and 95.0 ps in the run that started the ring half
a UI late, whose compared window takes in the last of its pull-in (doc/runs/lane_start_phase_ss.txt). Note that 14
compared words are a short sample of a wander that follows the 127-bit pattern.

## Timing budget

With the transistor's wander in place of the 30 ps allowance, the timing budget of the datasheet leaves:

| Figure (CI run of fc9387c, transistors with the extracted slice) | tt | ss | ff |
|---|---|---|---|
| transistor eye width (ps) | 290 | 300 | 350 |
| phase spacing and sampler aperture (ps) | 50 | 50 | 50 |
| word clock wander, transistor (ps pp) | 53.9 | 50.8 | 62.4 |
| left for the samplers (ps, 200 needed) | 186 | 199 | 238 |

The budget is short by 14 ps at tt and 1 ps at ss. The open-loop scan of the transistor lane at tt found the samplers
error-free over 300 ps of sampling phase, with 180 and 170 ps on either side of where the loop settles
(doc/runs/margin_scan_tt.txt), which is far more than half the wander, so the 200 ps that the budget asks for is
conservative. The miss stays listed (clock_wander) until the model carries the transistor's step and the budget is
set again on it.

## Hold rule

The bench takes the phase as held once every window of 16 words spans less than 100 ps. The wander over the compared
words reached 74 ps in a settled lane (mismatch sample 2) and 95 ps in the late-start run, where the window still
held part of the pull-in and 200 bits were compared with no error. The rule stays at 100 ps, a quarter UI. It sits
26 ps above the worst settled figure, and a wider rule would start comparing before the pull-in ends.
