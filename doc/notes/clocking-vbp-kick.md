# DAC gate kick at ring start

## What was seen

Two runs of the ring bench at the same code (64, 32) at tt on the schematic gave 494 MHz and 602 MHz, and a long run at the same code settled at 481 MHz. The only difference was how the code and the enable were applied. In the first run the code was present at the operating point and ring_en released the ring. In the second the code bits stepped from 0 to their value 0.1 ns after the operating point, while the ring was still held.

## Cause

The first ring design held the ring off by pulling ctl to ground. Every DAC segment that is switched on then has its drain near 0 V, and releasing the ring moves it to the diode voltage (about 0.5 V). A code step moves an off segment's drain from vdd to ctl. Either step couples into vbp through the gate-drain capacitance of several hundred unit devices. vbp settles through the 2 kohm filter and about 28 pF of gate bank, a time constant near 0.1 us, so the frequency measured in the first 20 ns was 3 % to 25 % away from its settled value.

## Fix

- ring_en no longer touches ctl or the PMOS starve bias. It acts only on the reset devices, which hold every tap in a fixed state while the diode keeps taking the DAC current. The cost is the current of one starved stage fighting the reset devices while the ring is held.
- The ring bench applies the codes as DC sources, so vbp and ctl start settled and the ring period is flat from the second cycle (2080 ps, within 1 ps from cycle 2 to cycle 23).

Note that the controller's coarse steps kick vbp in the same way in the lane. A thermometer segment step moves 256 unit drains by about 0.7 V and disturbs the DAC current for about 0.3 us, which is short against the 0.5 us of one search step.
