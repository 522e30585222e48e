# Margin scan: the lane's own ring at the handed codes

## What was seen

The first run of `make margin-scan` (tt, extracted slice, transistor lane) ran the lane open loop at the handed codes 67/40 and
measured the ring from the lane's own word clock over the compared bits. It ran 0.106 % fast, so the samplers moved
61 ps earlier over the 57.5 ns of each run, while the lane bench's ring check at the same codes gives -0.009 % at tt
(clean-clone CI run of 38e6740). Every point of that scan was smeared over 61 ps. It gave the votes balancing at
61 ps, error-free points from -75 to +175 ps (11 of 16) and margins of 161 ps early and 139 ps late.

## Cause

The ring check simulates the ring block alone (spice/ring_point.sp, with the slices and retimer on its phases and a
fixed input on the slices) for 10.6 ns from ring start. The lane holds the same cells but its samplers see data, its
retimer switches, and the compared bits come 15 to 72 ns after ring start. Which of these moves the ring by 0.1 % was
not found here. In the closed loop the proportional path holds the offset with a net DN bias (64 UP and 81 DN votes
over the compared bits of the ss lane run), so no lane row misses, and the error is 0.13 of the hold range at tt,
inside the lane_code_residual row's third. The lane's in-deck ring check of the mismatch lane is where this belongs.

## Fix

The margin bench now runs a 60-bit open-loop probe at the handed codes first, measures the lane's own ring from its
word clock after 10 ns, and trims the fine code by that error in the model's fine LSB before the scan. The figures
print the handed codes, the probe's error and the trim beside the scan's own ring error and drift.

The recorded run after the fix (doc/runs/margin_scan_tt.txt) measured the handed codes 0.106 % fast again, trimmed
the fine code by 3 steps to 67/37, and then ran at -0.014 %, a drift of +8 ps over the 58.5 ns compared. The votes
balance at +5 ps, 13 of the 16 points are error-free, and the margins are 180 ps early and 170 ps late.

The offset itself was later traced to the lane deck's 1 Gohm shunt from every node to ground, which the block decks
do not have (doc/notes/lane-ring-in-deck.md). The lane deck now uses 10 Gohm, where its own ring and the block deck's
agree within 0.002 % at tt. The recorded scan predates that change and was not run again.
