# Lane at ss with mismatch

## What was seen

`make lane-mismatch-ss` (doc/runs/lane_mismatch_ss.txt, schematic, ss, two fixed-seed mismatch samples) met every
row in its run without mismatch, but both mismatch samples stopped the lane bench. In sample 1 the ring check at
the handed codes (ring_point.sp with the slices and retimer on the phases) found no operating point ("Transient op
failed, timestep too small"). In sample 2 that check put the ring at the handed codes (73, 16) 0.010 % from
500 MHz, yet the lane never held its phase against the transmitter.

## Cause

Not established. The target's own comment says that each deck of the bench draws its own mismatch, so the codes
that the controller finds on the block runs' model need not fit the ring inside the lane deck, and a ring a few
tenths of a percent off would be outside the hold range at ss (0.55 %). Sample 2's ring check agreeing to 0.010 %
does not rule that out, as the check is a deck of its own too. The operating point of sample 1 was not looked into.

## Fix

None yet. Both samples stand on the open list (lane_mismatch_ss_case). A mismatch lane that means something needs
the codes trained on the lane deck's own draw.
