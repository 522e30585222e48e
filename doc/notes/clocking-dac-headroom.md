# DAC switches at the slow corner

## What was seen

The ring bench (spice/ring.sp) at ss on the schematic gave fmax_mhz = 487 at the highest code, against the specification's 550 MHz for ring_high. At tt the same netlist gave 679 MHz, and mid-code at ss still read 423 MHz, so the loss was at the top of the code range only.

## Cause

The DAC segments were switched by NMOS devices between each segment's drain and ctl. Their source is ctl (0.53 V), so at 1.14 V and 110 C the gate drive was about 0.6 V less a body-shifted threshold. With a thermometer segment's 56 uA the segment drain rose to 1.09 V, the unit PMOS devices fell into triode, and the full code gave 393 uA into ctl instead of 636 uA. The pump's UP steering switch had the same weakness.

## Fix

- Every DAC switch is now a PMOS device whose source is the segment drain (0.7 to 0.8 V), so it sees 0.7 V or more of gate drive at every corner.
- The thermometer decoder drives the switches with its active-low outputs directly, and each binary bit gets an inverter.
- The pump's UP unit steers into ctl through a PMOS switch driven from its NAND gate.
- At full code the DAC now gives 634 uA at ss (1.14 V, 110 C) and 580 uA at tt, within 0.5 % of 2863 units at iref/100.
