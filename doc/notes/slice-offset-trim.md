# Slice: the sampler offset trim

The trim must move each StrongARM's threshold over at least +-40 mV with a step of at most 2.5 mV at every locked and crossed corner, monotonic, and code 0 must leave the untrimmed offset alone. Five ways of unbalancing the two integrating branches were tried on a scratch copy of the schematic slice, with the sampler deck extended by a trim search and a threshold sweep (nominal runs, no mismatch). None of them was good enough to draw. The sixth, switched gate capacitance on the pair drains with the lines decoded outside the slice, is the one drawn (last section).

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

## Switched gate capacitance (drawn)

The decoded-gate units showed that the capacitance a unit hangs on a pair drain moves the threshold more than its
current, so the sixth trim is capacitance alone. Each unit is an NMOS whose gate is the pair drain and whose source
and drain are the bit's line. With the line low, the channel under the pair drain is inverted while the drain
integrates down from vdd, and the unit adds its full gate capacitance; with the line high the channel is off and
only the overlap is left. Nothing conducts, there is no inner node, and the lines are static, so nothing carries
from one decision to the next. Six binary bits sit on each pair drain, sign and magnitude choosing the side.

Steps on the way, each run on a scratch copy of the schematic slice with the threshold-sweep deck (nominal, no
mismatch):

- Lines from a NAND of bit and side in the slice gave +7.8 mV of offset at code 0 (tt): the two NANDs at code 0
  hold their lines high through one or two PMOS, so the lines bounce unequally as the pair drains fall. With an
  inverter on every line the offset at code 0 was the untrimmed -0.19 mV. The decode then moved out of the slice
  altogether: each sampler takes twelve lines (cap0 to cap5 on mid, cap0_b to cap5_b on mid_b), decoded as the
  register port decodes sign and magnitude, and driven stiffly from outside.
- Units of 0.3 um by 0.22 um moved the threshold by 1.0 to 2.0 mV a unit over tt, ss, ff, ss_cold and ff_hot,
  and 63 units by 49 to 77 mV, but cost 8.5 % of t_cq at 20 mV at tt (196.3 against 180.9 ps) with every line
  high. The cost is the overlap of the idle units, which follows their width. Units of 0.15 um by 0.32 um trimmed
  as much (1.0 to 2.0 mV a unit, 52 to 90 mV at code 63) for 4 % of t_cq.
- On the extracted slice the same units gave only 36.9 mV at code 63 at ss_cold, because the drawn wiring adds
  about 4 fF to each pair drain (16.3 against 12.4 fF of wire capacitance on edge_mid). At 0.4 um length they give
  46.6 mV at ss_cold and a 2.0 mV step at ff_hot (extracted, `signoff sim` of the trim bench in the PVT
  configuration on the sources committed as ca63ba7, and the same in its CI run).
- The figures of this item come from `signoff run signoff/tatrec_slice.toml` and the PVT detector bench on
  uncommitted intermediate layouts, the last of which was committed as ca63ba7. The edge clock to UP or DN on
  the extracted slice rose to 834.6 ps at ss, in a case whose edge sample sat
  0.33 mV from balance. Widening both samplers' tails to 16 um brought ss back to 798.3 ps but put ss_cold at
  813.1 ps, in a +19.6 mV case that waits for the neighbour's data; widening only the edge sampler's tail gives
  785.5 ps at ss and 799.4 ps at ss_cold with the 0.4 um units (locked row 800 ps, so 0.6 ps of margin there).

The trim is judged by the trim bench (rows sampler_trim_step and sampler_trim_range at tt, ss and ff in the lane
configuration and at ss_cold and ff_hot in the PVT configuration) and the search in the sampler bench (row
sampler_residual on 30 samples at tt). The code is meant to be monotonic by construction, since every bit is made of the same
0.4 um long gate with widths in binary ratio. No full sweep of the 127 codes has been run; a scratch run of the
trim bench at tt on the extracted slice, with ramps of 0.5 mV a cycle at codes 15, 16, 31 and 32 of either sign,
found the threshold moving the code's way or within one ramp step at each of those carries (data sampler -22.1
to -23.1 mV from 15 to 16, -40.1 mV at both 31 and 32, +34.4 to +34.9 mV from -31 to -32; edge sampler -40.6 mV
at both 31 and 32), so a reversal there, if any, is under 0.5 mV.
