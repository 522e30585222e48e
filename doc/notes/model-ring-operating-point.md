# Ring point runs that find no operating point

## What was seen

The model bench on a copy of the project with a DAC fault planted (fine bit 5 switched by bit 4, tt, schematic)
stopped before any lock figure: ring_point.sp at coarse 96, fine 32 failed its first operating point ("Transient op
failed, timestep too small"). Dynamic and true gmin stepping and source stepping all failed, and ngspice then ran
on without end. The same class of failure stopped the code-step bench at the ss_cold crossing.

## Cause

With the ring held off, the steered DAC still holds every group's cross-coupled NAND pair, the static cascodes and
the dump diode, and the control node is shared by all of them. At some codes Newton lands on no solution from any
of ngspice's continuation paths. The code itself is a state the controller can drive, so the bench, not the
circuit, has to cope.

## Fix

ring_point.sp and dac_sweep.sp set `.option rshunt=1e12`, one picoampere per volt at every node. In scratch runs of
the failing deck, rshunt 1e12 and the KLU solver both gave the operating point (ctl at 0.5216 V either way), while
more Newton iterations (itl1 1000, itl6 200) and more gmin and source steps (50 each) did not. We kept rshunt
because it leaves the solver as in every other bench and its current is six decades below the smallest DAC unit.
