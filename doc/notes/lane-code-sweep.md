# Lane bench ring code search

## What was seen

The first lane bench stepped the DAC codes inside one transient of the loaded ring, 14 ns a code, and interpolated
500 MHz between them. At tt on the schematic the sweep put 500 MHz near coarse 52, but a second run at coarse 52 read
454 to 458 MHz, and a third near coarse 60 read 472 MHz. The ring period after each code step overshot and was still
drifting 10 ns later (594 MHz falling to 556 MHz at coarse 64).

## Cause

A code step moves the drains of hundreds of unit DAC devices, which kicks the reference gate line vbp through their
gate-drain capacitance. vbp settles through its filter with a time constant near 0.1 us, so a frequency taken a few
ns after a step belongs to neither code (see clocking-vbp-kick.md). The IDAC itself was linear: with ctl held at 0.6 V
its output rose by 3.2 uA a coarse step from code 0 to 127.

## Fix

Every code now gets its own operating point. The sweep deck alters the DC code sources and runs a short transient
again for each code, so vbp and ctl start settled. The search measures coarse 32, 64 and 96, then brackets 500 MHz
with pairs of codes 8 units apart (at most three such runs) and checks the chosen code in a run of its own. At tt this
gave (66, 28) and a loaded ring 0.007 % from 500 MHz.

# Lane run time

The first transient of the whole lane took about 9 CPU seconds a ns, about four times the plan's figure. ngspice caps
its internal step at the print step when no maximum step is given, and the deck asked for 5 ps. A 20 ps print step
ran 2.6 times faster and moved the ring period by 0.08 %, where 50 ps moved it by 0.36 %. The code search and the
lane run share the 20 ps step, and the supply charge is integrated by ngspice on its own time points, so switching
spikes are not lost to the coarser grid. A tt lane now takes about 21 CPU minutes.
