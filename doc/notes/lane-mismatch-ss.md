# Lane at ss with mismatch

## What was seen

The first `make lane-mismatch-ss` (schematic slice) met every row in its run without mismatch, but both mismatch
samples stopped the lane bench. In sample 1 the ring check at the handed codes found no operating point ("Transient
op failed, timestep too small"). In sample 2 the ring check put the handed codes (73, 16) 0.010 % from 500 MHz, yet
the lane never held its phase against the transmitter.

## Cause

The kit draws each device's mismatch in the deck's element order. The block decks that fit the model put the bias,
DAC and ring first, and the lane deck puts the driver, channel and front end first, so the two hold different rings
in the same sample. The ring check agreed with the model only because it repeats the block decks' order. Timed in
the lane deck itself, the handed codes were 3.35 % slow in sample 1 and 6.03 % fast in sample 2, far outside the
hold range of about 0.55 % at ss.

## Fix

In a mismatch sample the lane bench leaves out the block deck's ring check and trims the codes on the lane deck's own
ring before the PRBS7 (README, section "Model, lane and logic benches"). The probe runs in the lane deck's ngspice
session, where a sample keeps its draw across alterparam and reset. The first move takes whole coarse steps of 16
fine units and then fine steps, since a fine trim alone cannot reach 90 fine units. Nominal runs keep the handed
codes. The deck's shunt to ground is 10 Gohm, because at 100 Gohm sample 2's operating point failed after the first
move (doc/notes/lane-ring-in-deck.md).

## Result

`make lane-mismatch-ss` (doc/runs/lane_mismatch_ss.txt, ss, extracted slice, fixed-seed samples 1 and 2). The
record holds signoff's summary, which shows the rows and the first 30 figures of each run; the in-deck figures
below were read from each run's command.log under build/lane-runs/mismatch_ss, which is not kept.

| Figure | no mismatch | sample 1 | sample 2 |
|---|---|---|---|
| codes handed by the controller on the sample's own fits | 67/20 | 63/23 | 73/16 |
| in-deck ring error at the handed codes (%) | | -3.35 | +6.03 |
| probes, codes after the trim | | 3, 68/39 | 2, 62/21 |
| in-deck ring error after the trim (%, share of the hold range) | | -0.042 (0.071) | +0.079 (0.146) |
| bits compared, errors | 140, 0 | 140, 0 | 140, 0 |
| CTLE eye (mV), model against transistors (%) | 224.4, 4.8 | 223.7, 4.8 | 227.5, 4.7 |
| word clock wander (ps pp) | 50.8 | 50.3 | 73.9 |

Both samples now hold their phase and compare 140 bits with no error. The codes that the controller finds on a
sample's block decks are still 3 to 6 % off the lane deck's ring, which is what a different draw of the same
mismatch gives, so this is a property of the bench and not of the lane: a real lane trains on its own ring.
