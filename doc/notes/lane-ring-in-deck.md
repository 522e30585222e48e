# Lane: its own ring against the block decks' ring

## What was seen

The first `make margin-scan` (doc/runs/margin_scan_tt.txt) timed the lane's own ring at the handed codes 67/40 at
tt, open loop, and found it 0.106 % fast, while the lane bench's ring check at the same codes gave -0.009 %. The
closed-loop CI lanes showed the same offset from the other side: fitted against their UP and DN pulses, the word
clock of the lanes of the clean-clone CI run of e1c9b9b (extracted slice) gained 5.4, 4.5 and 5.7 ps a word at tt,
ss and ff with no vote, which is the ring 0.11 to 0.14 % fast, and the lanes sent 8 to 17 more DN than UP votes to
hold it (doc/notes/lane-clock-wander.md).

## Cause

The lane deck puts 1 Gohm from every node to ground (`.option rshunt=1e9`), which it needed for its operating point
with the extracted slices, while the ring check and the model's ring points use 1 Tohm. Scratch reruns of the ring
check deck of that CI run (tt, codes 67/40, slices and retimer on the phases, extracted slice) with only the shunt
changed:

| Shunt to ground | ph0 period, edges 2 to 4 (ps) | Ring against the 1 Tohm deck |
|---|---|---|
| 1 Tohm (the check as run) | 2000.19 | 0 |
| 1 Tohm, run to 40 ns | 2000.49 over 16 periods | settled, no drift |
| 100 Gohm | 2000.23 | 0.00 % |
| 10 Gohm | 1999.93 | 0.013 % fast |
| 1 Gohm | 1997.50 | 0.13 % fast |

The shunt loads a high-impedance node of the clock generator's bias. We did not look for which one, since the fix
does not depend on it.

## Fix

The lane deck now uses 10 Gohm. 100 Gohm found the operating point in 4 ns runs of the CI run's lane decks at tt,
ss and ff (at ff only through source stepping), but in the second mismatch sample at ss its operating point failed
("Transient op failed, timestep too small") once the in-deck probe had moved the codes, and 1 Tohm failed at ss
without mismatch. With 10 Gohm the same operating points, the failing one among them, were found by gmin stepping
alone.

`make lane-ring-in-deck` (doc/runs/lane_ring_in_deck.txt, tt, extracted slice) times the lane deck's own ring at the
handed codes 67/40 with the driver parked and the pump off, beside the block deck's check:

| Ring at 67/40, tt | Error against 500 MHz |
|---|---|
| block deck's check, 1 Tohm (ring_error_pct) | -0.0094 % |
| lane deck, 10 Gohm (in_deck_error_pct) | -0.0073 % |

The two agree within 0.002 %, against the 0.01 % that the plan allows at nominal corners. Both figures were read
from the run's command.log (build/lane-runs/ring_in_deck, not kept), since the record shows the rows and the
first 30 figures only. The lane compared 140
bits with no error in the same run.
