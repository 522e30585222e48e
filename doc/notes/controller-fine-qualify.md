# Controller: lock qualification at ss

## What was seen

The first full run of the logic bench (`python3 tb/logic.py`, RTL around the model with the provisional ss fit) failed two cases. case_lock_ss found no lock within 5000 words, and case_fine_phases_ss failed 8 of its 24 starts, each of them leaving FINE at the time-out of 4096 words. A trace of the ss run showed no slip and a phase error within 5 ps all through FINE. The fine code rose and fell between 32 and 36 with a period of about 220 words, and the qualification count never passed 20 words.

## Cause

Qualification then asked for every fine code of the 1024-word window to lie within 2 LSB of the code at the start of the window. The integral path's limit cycle at ss spans 4 codes, so a window that opened at either end of the swing was broken as soon as the code reached the other end, and every restart opened it again at an end. The limit cycle comes from the weak proportional step at ss (170 ps pulses at 20 mV) with one fine step per 8 net votes and about 30 ns of delay. At tt and ff the swing was narrow enough and both cases passed.

## Fix

A window now fails only when its codes span more than 4, which means every code lies within 2 LSB of one value, wherever in the swing the window opened. The lowest and highest codes seen are kept in the sequencer, one cycle behind the codes. With this rule the same cases pass: lock at ss in 9.4 us, and all 24 starts of case_fine_phases_ss reach LOCKED within 1120 words with no slip in the 1024 words after it.
