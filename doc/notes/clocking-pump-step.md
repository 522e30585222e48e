# Charge pump step per vote

## What was seen

The first lane's pump moved the phase by 4.8 ps (UP) and 5.3 ps (DN) for a 400 ps pulse at tt, and by 3.9 and 4.9 ps at
ss (ring bench, schematic). The UP unit was 20 % weaker than the DN unit at ss. With the detector's pulse widths at
20 mV (322, 170 and 399 ps at tt, ss and ff) one vote moved the phase by about 3.9, 1.7 and 5.1 ps, against the plan's
4 to 8 ps at every corner.

We measured the charge that one 400 ps pulse puts into ctl with the ring held and the DAC at mid-code (scratch deck
under build/work/clocking/cp, pulses through 200 ohm with 50 ps edges, schematic). The effective width is that charge
over the current of the unit held on.

| Pump | UP effective width tt / ss / ff (ps) | DN effective width tt / ss / ff (ps) | DN over UP charge tt / ss / ff |
|---|---|---|---|
| first lane, 36 units each | 322 / 310 / 330 | 364 / 403 / 314 | 1.17 / 1.33 / 0.99 |
| steered cells, UP 48 and DN 45 units | 431 / 415 / 422 | 451 / 459 / 437 | 0.97 / 1.04 / 0.96 |

## Cause

- The UP switch (0.3 um) was opened and closed against a dump whose level sat about 0.2 V below the switch's
  operating point, so every pulse first had to charge the 36 unit drains, and that charge was taken from the pulse.
- The DN unit was steered between ctl and an NMOS follower from vdd. Its drain swung less and settled faster, so DN
  delivered more than UP, most of all at ss where the UP switch is weakest.
- A single unit size cannot hold 4 to 8 ps when the detector's width varies by 2.35 times over the corners. The
  step per vote is about the held fractional change times the effective width.

## Fix

- Each UP and DN unit is now built as a DAC group: units, a static cascode, and a pair of switches to ctl or to a dump
  node, driven so that the two never conduct together (NAND pair for the PMOS UP switches, NOR pair for the NMOS DN
  switches).
- The UP and DN dump switches share one node. The idle UP units feed the idle DN units there, and 128 units of bias
  keep its NMOS diode level with ctl.
- The DN side closes through one more inverter, so that both sides hold their switch to ctl one gate longer than the
  pulse, and the UP unit is 48 units against the DN unit's 45 (five fingers of the vbn diode) to even out what is left.
  UP and DN now agree within 4 % at every corner.
- The units are about 30 % larger than before, so that one unit held on moves the ring by about 1.6 %.

## Status

The step per vote still follows the detector's pulse width. With the widths of the first lane it comes to about 3 ps
at ss and 7 ps at ff, so 4 to 8 ps cannot hold at ss until the slice's pulse is widened. The ring bench prints
pump_up_pct and pump_dn_pct, from which the model takes the step at the measured width. Figures are in
clocking-design.md.
