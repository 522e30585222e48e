# DAC code steps while the ring runs

## What was seen

The review of the first lane stepped the codes of the loaded ring while it ran, and the recentring from (63, 44) to
(64, 28) at tt threw the clock by 276 ps within one period. We repeated the case on the shared ring fixture at tt on
the schematic (scratch deck under build/work/clocking, codes through 200 ohm with 50 ps edges, change at 5.4 ns),
from (63, 57) to (64, 41). The period that held the change was 1.83 ns against 2.015 ns before it, and the ring stood
282 ps ahead of its old phase eight cycles later, while the settled period moved by 0.1 %.

## Cause

Each DAC group was switched by a single PMOS between its unit drains and ctl. An idle group's drains rose to vdd, and
on closing they fell to about 0.75 V. At the 63/64 boundary 256 units close at once, so the charge of their drains
(junctions, and the gate charge of units that leave triode) lands on ctl in one burst and on vbp through the gate
bank. Units that open only stop delivering, so nothing cancels the burst.

## Attempts

| Attempt | Step, (63, 57) to (64, 41), tt | Why it missed or held |
|---|---|---|
| first lane, switch to ctl only | +282 ps | drains swing between vdd and ctl |
| steering switches used as cascodes, gates driven between vcas and vdd | -59 ps after 16 ns and still growing, period 0.27 % long at the end of the run | every closing gate dumps its charge on vcas, which moves all unit drains and kicks vbp by 0.3 mV |
| static cascode, switches to ctl or dump with cross-coupled NOR drivers (both conduct during a change) | -14.6 ps | while both switches conduct, ctl and dump are shorted through them |
| static cascode, cross-coupled NAND drivers (never both conduct) | -0.6 ps | kept |

Every row comes from a scratch deck at tt on the schematic, run from its own operating point and measured as the
ringstep bench measures.

The ringstep bench on the kept design (record clock_corners_ringstep in doc/runs, schematic) gave +1.9 ps for the
same change at tt, where its change falls at 6.3 ns instead of 5.4 ns, and 9.4, 12.9 and 4.1 ps at worst over its
eight changes at tt, ss and ff. That bench stepped across two of the seven segment boundaries. Across all seven the
downward recentring at the 15/16 boundary reaches 45.5 ps at ss, and the row is missed there (Code steps at the
coarse segment boundaries).

## Fix

- Every group (fine bits, coarse bits and the seven segments) now steers its current to ctl or to a dump node, so
  the DAC always draws full scale and no unit stops.
- A static PMOS cascode (gate at vcas) sits between the units and the switches. The unit drains stay near
  vdd - 0.3 V whichever way the group steers, so vbp sees no kick. vcas comes from a diode of the same length as the
  cascodes and tracks the corners (unit drains at 0.93, 0.83 and 1.00 V at tt, ss and ff).
- The dump node is an NMOS diode of 14 fingers of the ctl diode's device. It sits within 2 mV of ctl at mid-code at
  every corner, so the cascode's drain moves little when a group changes side.
- The switch pair of each group is driven by cross-coupled NAND gates, so a switch closes only after its partner has
  opened. The current a group delivers while both are open charges the cascode drain and reaches its new side when
  the switch closes, so no charge is lost.
- Switches and cascodes scale with the group current (1.5 um and 2 um per 16 units), so a recentring closes as much
  switch area as it opens.

The cost is the DAC's full-scale current at every code, about 0.2 mW more than the first lane at mid-code.
