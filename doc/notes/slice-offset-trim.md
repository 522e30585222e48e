# Slice: the sampler offset trim, first attempts

The trim must move each StrongARM's threshold over at least +-40 mV with a step of at most 2.5 mV at every locked and crossed corner, monotonic, and code 0 must leave the untrimmed offset alone. Five ways of unbalancing the two integrating branches were tried on a scratch copy of the schematic slice, with the sampler deck extended by a trim search and a threshold sweep (nominal runs, no mismatch). None of them is good enough to draw, so the slice is drawn without a trim for now and the trim stays open (offset_calibration in signoff/pending).

## Width beside the input pair

Extra input devices, gates on inp or inn and drains on the pair's drains, switched in at their sources by a bit switch and a sign switch per side. Even hard-wired, this moves the threshold little: widening one input device from 16 um to 22.2 um (39 %) moved it by 4.5, 6.3 and 7.8 mV at tt, ss_cold and ff_hot. The StrongARM's threshold is weakly sensitive to a current-factor imbalance of its pair. With the series switches the full code reached only 12 to 44 mV, with a 3 to 1 spread between ss_cold and ff_hot against the 1.9 to 1 that a five-bit code allows between the range and step limits.

## Units steered at the drain

Units on the tail, with bit switches and a sign switch in series to the pair's drain. The sign switch hangs its inner node on one pair drain at a time, and that capacitance alone gave 8.7, 5.7 and 13.2 mV of offset at code 0 (tt, ss_cold, ff_hot). Any switch between a pair drain and a node whose capacitance depends on the code does the same.

## Units gated by the code

A device from the pair drain to a shared source node per side, its gate on the bit, with one sign switch per side to the tail. The threshold is very sensitive to an injected current: one 0.15 um by 0.13 um unit gave a 15.8 mV step at tt. The idle side's source node floats, and its units, turned on by the same bits, pour that node's charge into the other pair drain. Pinning the idle side's node to vdd made both sides push the same way, but the first step still carries a fixed share, so the range was only 7 to 16 steps wide (0.5 um units: step 8.3 to 9.8 mV, range 51 to 89 mV).

## A stack per unit

Each unit is a bit device at the pair drain in series with its own sign device at the tail, so an idle unit never reaches the tail and nothing of the idle side is switched onto a pair drain at code 0. Code 0 then leaves the offset at its untrimmed -0.29 mV. With six magnitude bits and 0.15 um by 1 um devices the step at codes +-1 was 3.4, 3.0, 2.6, 2.4 and 4.7 mV at tt, ss_cold, ff_hot, ss and ff, over the 2.5 mV limit at three corners. The threshold sweep was not monotonic at ss (12.7 mV at -63 against 73.5 mV at -31), and with 2 um devices the steps and ranges collapsed at ss_cold and ss. The inner node of each stack keeps what the last evaluation left, so the threshold depends on the previous decision.

A second sweep took each code's threshold from the bench's own ramp in steady clocking instead (scratch deck, one code a run, thresholds to within half a ramp step). With 0.15 um by 1.5 um devices at tt the positive codes moved the threshold by 3.0 mV at +1, 23.8 mV at +8 and 106 mV at +31, the negative ones by only 2.0, 13.7 and 21 mV, and at ff_hot code -31 moved it by 1.3 mV the wrong way. The two sides are drawn alike, and the shortfall is not a property of either side: with a ramp of 5 mV a cycle instead of 7.5 mV the thresholds at -31 and +31 came out at +39 and -46 mV. A threshold that depends on how fast the input moves means that the stacks carry state from one cycle to the next, as their inner nodes do.

The sweep also showed that the first cycle after the operating point does not trim at all (code 63 moved nothing in it and the whole range from the second cycle on), because the stacks' inner nodes start where the operating point leaves them. A search that restarts the simulator for each step must therefore decide on a later cycle.

## Single units on decoded gates

Each bit and side has its own gate line, bit and not sign or bit and sign, from a NOR of the inverted bit and the sign in the slice, and each unit is one device from a pair drain to the tail. Nothing of the idle side is switched on, and there is no inner node. With 0.15 um wide units of 2 um and 3 um length at tt the thresholds no longer depended on the ramp's rate (+14.0 and +13.5 mV at code 31 with ramps of 5 and 7.5 mV a cycle) and the two signs were alike (+14.0 and -16.0 mV at +-31), but the code was strongly compressive: codes +-1 moved the threshold by about 3 mV with 3 um units, and +-31 by only 15 mV with either length. The NOR outputs, a 0.6 um PMOS stack, hold the large gates of the upper units against the tail's swing only weakly, which is the first suspect. With NOR PMOS of 4 um (and the sign inverter at 2u/1u) the step at +-1 grew to 5 mV with 3 um units and to 11.5 mV with 6 um units, and +-31 reached 66 to 69 mV and 89 to 91 mV. Longer units trim more, so the channel capacitance that a switched-on unit hangs on its pair drain acts more than its current, and the code is still compressive (13 and 8 steps' worth at 31).

## Next

The idle side must be switched off at the gate, not at a shared node, so the decoded lines stay. What is left is to make the code linear: stiff drivers for the upper bits' gate lines, units small enough that their gates do not load those lines, or switched capacitance on the pair drains driven by the same lines. Each needs its threshold sweep at the five corners, with ramps of two rates, before it is drawn.
