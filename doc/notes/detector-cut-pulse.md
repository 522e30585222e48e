# Detector post script and a pulse cut by the end of a run

## What was seen

The planted fault in tests/faults/ (the UP and DN output gates lose the data clock) gave 28 glitches at tt, but the
fault check of `signoff run` (detector bench, schematic, on the patched copy) did not count it as caught. At ss one DN pulse of the patched slice was still high when
the detector run ended, and the post script stopped with "dn pulse at 64.004 ns is cut by the end of the run". A run
that gives no value is an error, not a failed row, so the fault was not caught at that corner.

## Cause

The post script refused every pulse cut by the end of the run, because it could not report that pulse's width. Such a
pulse had already outlived the valid window it started in, so it was a glitch whatever its width, and the glitch count
had taken it before the width loop raised.

## Fix

A pulse cut by the end of the run that no longer lies within a valid window is left out of the width and delay
figures, since it is already counted as a glitch. A pulse still inside a window that is open when the run ends can't
be judged, and still stops the script. Both cases have tests. In the next fault check (the CI run on a clean clone) the patched slice gave 28 glitches at
tt, ss and ff, and the fault was caught.
