# CTLE boost switches left floating

## What was seen

The first single-stage ac deck of tatrec_ctle at tt (schematic) showed no peaking at all, and boost codes 0 and 3 gave the same response to within 0.02 dB. The operating point put the switch nodes between the MIM segments and the NMOS switches at 1.10 V.

## Cause

In that first version each segment was a MIM from each source to a switch node, with the switch between the two nodes and nothing else on them. The nodes had no DC path except through leakage, and they settled about 0.1 V below vdd. With its gate at vdd the switch then had no gate drive and stayed off at every code.

## Fix

Each switch node now has a 16.5 kohm rhigh to vss (0.5 um x 5 um). The nodes sit at vss, so a switch sees the full supply as gate drive and is about 50 ohm on. The same deck then gave 3.3 dB of peaking with the first trial capacitance and a clear difference between codes. The bleed corners are between 10 and 20 MHz, well below the equalizer zero.
