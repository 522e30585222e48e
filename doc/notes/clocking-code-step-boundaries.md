# Code steps at the coarse segment boundaries

## What was seen

The code-step bench now recentres across every coarse segment boundary from 16 to 112, upward from (c-1, 57) to
(c, 41) and downward from (c, 7) to (c-1, 23), besides the fine step and the three carries. The recentring from
(16, 7) to (15, 23) moves the ring 45.5 ps ahead at ss, so the ring_code_step row (at most 40 ps) is missed at ss.
It is met at tt (32.8 ps) and ff (26.2 ps), both on the same case. The downward steps grow as the code falls,
while the upward ones stay within 7 ps.

| Boundary | up, tt | up, ss | up, ff | down, tt | down, ss | down, ff |
|---|---|---|---|---|---|---|
| 15/16 | 6.6 | 5.8 | 2.4 | 32.8 | 45.5 | 26.2 |
| 31/32 | 4.1 | 3.8 | 0.2 | 15.6 | 21.3 | 13.2 |
| 47/48 | 0.5 | -1.2 | 0.5 | 12.3 | 16.6 | 6.2 |
| 63/64 | 2.2 | -0.2 | 2.4 | 4.1 | 5.9 | 4.1 |
| 79/80 | -1.8 | -4.3 | 1.4 | 6.7 | 6.4 | 3.9 |
| 95/96 | -4.1 | -2.7 | -1.7 | 4.1 | 2.1 | 2.6 |
| 111/112 | -5.0 | -6.8 | -4.4 | 2.1 | 2.3 | 0.3 |

Steps are in ps, positive when the ring moves ahead. The fine step and the carries stay within 4.6 ps at every
corner. The figures come from the ringstep bench on the schematic (`signoff sim signoff/tatrec.toml ringstep`,
run folders build/runs/ringstep_dev at ss and build/runs/ringstep_dev2 at tt and ff), and the clean-clone CI run of
fc9387c printed the same figures to the digits shown.

After a recentring ctl takes up to 2.5 ns to settle at ss, so the bench now leaves out the edges within one period
and 1 ns after a change. The earlier record clock_corners_ringstep read the 47/48 cases from an edge about 1.5 ns
after the change, so its figures there at ss (-12.9 and 8.7 ps) read -1.2 and 16.6 ps here.

## Cause

A change puts a burst of charge on ctl, which the ring turns into a lasting phase step. The same charge moves the
phase further at low codes, where the ctl diode carries less current. From (16, 7) to (15, 23) at ss, ctl dips by
5 mV and then rises 11 mV above its level, and the surplus has two sources.

- Switching order. A group that joins ctl starts its change (dump switch opening) one inversion after the code
  pin, while a group that leaves ctl starts (ctl switch opening) after two. Every group's NAND pair is the same
  size (1 um PMOS, 1.2 um NMOS), yet a segment's switch has 16 fingers of 1.5 um. At ss the leaving segment's ctl
  switch gate crosses mid-supply 0.39 ns after the code pin, and the dump switch gates of the joining binary groups
  (coarse0 and coarse3) cross it after 0.14 and 0.19 ns. For about 0.2 ns ctl therefore receives the 240 units of
  the binary groups as well as the segment's 256. In an upward step the segment joins late instead, and the two
  delays nearly cancel.
- Dump level. At (16, 7) the dump diode carries 131 units a finger against 41 in the ctl diode, so dump sits at
  0.619 V and ctl at 0.477 V at ss. A group's cascode drain follows the side it feeds, so it moves by 60 to 70 mV
  when the group changes side, and the charge of that swing lands on ctl.

We separated the two with scratch decks built from the bench's run deck at ss (schematic, change at 8.21 ns,
step read from settled edges as the bench reads it).

| Scratch run | (16, 7) to (15, 23) | (15, 57) to (16, 41) |
|---|---|---|
| as built | 45.5 | 4.0 |
| binary and fine bits 150 ps after the coarse4 bit | 18.4 | 32.2 |
| dump held at ctl by an ideal voltage source | 29.4 | -7.5 |
| dump held at ctl, binary and fine bits 150 ps late | 2.7 | 20.4 |

## Fix

The circuit has not been changed yet, so the row stays missed at ss. A delay on the binary bits is no fix,
because it helps the downward step and hurts the upward one. We propose:

- start the joining and the leaving side of every group at the same inversion depth, so that all groups begin
  their change together in either direction,
- size each group's NAND pair with its switches, or buffer the segment switch gates, so that a segment's switch
  gate slews as fast as a binary group's,
- keep the dump node level with ctl over the whole code range, for example with a dump diode whose fingers follow
  the code. The ideal source took 16 ps off the worst step.

Each change must be checked with the ringstep bench at tt, ss and ff.
