# Controller: line tests over the ring's whole range

The controller starts its frequency search only once the monitor has seen the training pattern with its spacing
held for 64 words, and the spacing is measured in samples of the ring that the search has yet to tune. With the ring
at f_ring GHz the pattern's rising edges lie 20 f_ring samples apart, so the spacing test sets how far the reset
code's frequency may lie from 500 MHz before WAIT never ends. WAIT has no time-out, and every lock loss lands there
again at 64/32.

## Fault

At ff, 1.14 V, 110 C the ring ran at 735 MHz at its reset code (64, 32). The rising edges then lie 14.7 samples apart,
and the spacing test failed on every interval of 15 (any 14 samples without a rise), so the pattern was never
present and the lane stayed in WAIT. The old test accepted intervals of 6 to 14 samples, 0.7 to 1.3 times 500 MHz
with one sample to spare. The analog side now holds the mid-code between 0.79 and 1.25 times 500 MHz at every pairing
of process, supply and temperature, and the controller keeps a margin beyond that.

## New line tests

We widened the spacing test to the ring from 0.6 to 1.6 times 500 MHz (intervals of 6 to 16 samples), with the same
one sample of slack for jitter and a wrong sample as before.

| Rule (rising edges in the current pair, against the 40 samples of history) | Old | New |
|---|---|---|
| shortest interval | 6 | 5 |
| longest interval | 14 | 17 |
| three intervals in a row | no rule | not all 5 |
| period test | spacing and every interval 10 | every interval 10 |

An interval of 5 can't be refused outright, because a ring at 0.6 gives 5s among its 6s. A dead line with mixed
sampler offsets repeats every ring cycle, so it gives rises exactly 5 samples apart, and the 2:1 harmonic averages
5 as well. The rule on three intervals separates them. Three intervals of a ring at 0.6 span 17 to 19 samples, and
with no interval below 5, a span of 15 or less means three 5s, so the test is four rises exactly 5 samples apart.
A first version counted the rises in the 15 samples before each rise with an adder, which is the same test once
the shortest interval holds. It took the monitor from 639 to 1429 cells in a plain Yosys synthesis, and the
four-input AND takes it to 816.

The period test now checks its own rule, every interval exactly 10 (no two rises closer than 10 and no 11 samples
without one, on top of the comparison with the rises 10 samples earlier). With the old spacing it accepted exactly
the same pairs, so the qualification in FINE is unchanged.

The search's measure keeps only the first and last edge positions and the edge count of each window. A window that
holds the new spacing has 241 edges at most, so its 8-bit count can't wrap in a window that is used, and the error
sum stays within its 12 bits (about +470 at 1.6 and -850 at 0.6). The search and the preset needed no change.
Neither model/ nor tb/harness.py restates the spacing rule.

## Checks

The unit tests in tests/test_rtl_units.py drive the monitor alone in Icarus with the pattern sampled at 0.6 to 1.6
times 500 MHz, with and without 0.1 UI rms of edge jitter and at four phases at 0.6, and with dead and idle lines
and patterns at 0.5, 0.52 and 1.8. The monitor of the previous RTL fails 7 of these 26 tests (1.47 and 1.6 with and
without jitter, 0.6 with jitter at three of its five phases). Outside the tests, on one seed, 0.6 held its spacing
in every pair with 0.5 UI rms of jitter, and 1.6 in every pair at 0.1 UI and in 188 of 192 pairs at 0.2 UI.

The logic bench has six new cases, the ring's mid-code at 0.6, 1.47 and 1.6 times 500 MHz, each from reset
(ring_mid_60, ring_mid_147, ring_mid_160) and after a lock loss (the same names with _loss). The loss follows
lock_loss_retrain: 512 words locked, the transmitter stopped until lock drops and for 512 words in all, then the
pattern again. The tt fit scaled to 0.6 tops out at 415 MHz, so the case at 0.6 moves the tt curve down in Hz
(shifted_ring, 531 MHz at 127/32), and the fast cases scale it (scaled_ring). RTL around the model with the
provisional tt fit (model figures, from `signoff sim signoff/tatrec.toml logic --out build/ctrl-logic`, the same
as a first run of these cases alone with the adder form of the test below):

| Case | Mid-code (MHz) | Lock (us) | Relock (us) | Search error (coarse LSB) |
|---|---|---|---|---|
| ring_mid_60 | 300.0 | 10.45 | | 0.83 |
| ring_mid_147 | 735.0 | 9.46 | | 0.93 |
| ring_mid_160 | 800.0 | 9.05 | | -0.28 |
| ring_mid_60_loss | 300.0 | 10.45 | 10.29 | 0.83 |
| ring_mid_147_loss | 735.0 | 9.46 | 9.40 | 0.93 |
| ring_mid_160_loss | 800.0 | 9.05 | 9.13 | -0.28 |

ring_harmonic stayed in WAIT, and idle_line, idle_line_offsets and dead_line_offsets passed. On the previous RTL
ring_mid_147 and ring_mid_160 stayed in RESET and WAIT with no search, while ring_mid_60 locked, since the model's
ring at exactly 0.6 gives intervals of exactly 6 without jitter.

## Flow at 900 MHz

The logic runs on the ring's own clock through every trial code, and the ring's highest frequency at any pairing will
be at most 900 MHz after the analog change (948 MHz before it). The flow is therefore timed with clk_word at 2.222 ns
and clk_ctrl at 4.444 ns, where it was 2.5 ns and 5 ns. Both runs below are `signoff sim signoff/tatrec.toml flow`
on 2 threads, each corner timed alone on the routed design with the flow's SPEF and the 5 % derate.

| Run | Line tests | Setup slow | Hold slow | Setup fast | Hold fast | Violations | Cells |
|---|---|---|---|---|---|---|---|
| build/ctrl-flow-a | adder | 0.0606 | 0.1801 | 1.1581 | 0.0595 | 0 | 6616 |
| build/ctrl-flow | four-input AND | 0.0139 | 0.2744 | 1.1342 | 0.1062 | 0 | 5454 |

Slack is in ns, and both runs meet the flow rows. The second run is the design as it stands. In both the worst setup
path at the slow corner lies in the integral path on clk_ctrl (from u_votes.loss to the coarse code in the second),
which had 0.31 ns at 5 ns. The line tests are not on it, and no pipeline stage was added, since one more clk_ctrl
stage would take the vote-to-DAC delay past 32 ns. The 14 ps left is thin, so any later change of u_votes or
u_codes needs the flow run again.

## Runs

- `signoff sim signoff/tatrec.toml logic --out build/ctrl-logic`: failures 0, cases 32, unknown_outputs 0, and the
  logic rows met. The same cases with the adder form gave the same figures.
- `signoff sim signoff/tatrec.toml flow --out build/ctrl-flow`: the figures above, the flow rows met.
- `python -m pytest -q tests/test_rtl_units.py tests/test_logic_bench.py tests/test_flow.py`: 84 passed.
