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
  pulse, and the UP unit is a little larger than the DN unit to even out what is left. The scratch runs in the table
  used UP 48 and DN 45 units. The generated pump has UP units of 38 DAC units and DN units of four vbn fingers
  (36 units).

## Bench figures

The ringcodes bench on the generated pump gives the figures below (schematic, mid-code, record
clock_corners_ringcodes in doc/runs, made by `make clock-corners`).

| Figure | tt | ss | ff |
|---|---|---|---|
| cp_up_ps, one 400 ps UP pulse (ps) | 6.90 | 5.91 | 5.75 |
| cp_dn_ps, one 400 ps DN pulse (ps) | 6.81 | 6.19 | 7.95 |
| pump_up_pct, up0 held on (%) | 1.59 | 1.35 | 1.65 |
| pump_dn_pct, dn0 held on (%) | 1.51 | 1.33 | 1.61 |
| DN step over UP step | 0.99 | 1.05 | 1.38 |

The held figures agree within 6 % at every corner, so the unit currents match. The pulse steps agree at tt and ss
but not at ff, where a DN pulse moves the phase 38 % further than an UP pulse. The extra DN charge at ff must come
with the switching, since the held currents match, and the 48/45 scratch sizing did not show it. The model's step
per vote is built from the held figures, so it does not see this either. It is left open, because no project row
covers it and the model fits were made from the present pump.

The 38 % was later found to be the bench's reading, not the pump (Pump step per pulse at ff, doc/notes/model-pump-ff.md).
The bench reads one ph0 edge at a 20 ps step against a separate run, which scatters by about 1 ps. Averaged over
114 edges at a 5 ps step, one 400 ps pulse moves the phase 7.17 ps UP and 7.03 ps DN at ff (schematic), and a DN
pulse carries about 37 ps of extra width in switching charge against 23 ps for UP at the model's lock code.

## Status

The step per vote still follows the detector's pulse width. The model takes it from pump_up_pct and pump_dn_pct at
the slice's measured width, and gives 6.07 / 5.59 ps (UP / DN) at tt, 3.78 / 3.59 ps at ss and 8.13 / 7.31 ps at ff
(Lane model, section Results). 4 to 8 ps therefore holds at tt only, and cannot hold at ss until the slice's pulse
is widened.
