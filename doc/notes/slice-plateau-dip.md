# Slice: both edge ports falling on a near-zero sample

## What was seen

While speeding up the path to the ports, we gave both samplers first inverters with a strong pull-up (4u/1u) and port inverters of 2u/4u. The ordinary 20 mV cases of a shortened detector deck improved by about 30 ps at ss, but the 20 mV zero plateau got worse. These were scratch runs under build/work/slice on the schematic, with the detector bench's loads and clocks and four cycles (200 mV, 20 mV either side of the edge clock, 20 mV plateau).

| First inverter and port inverter of both samplers (ss, schematic) | Plateau vote after the edge clock |
|---|---|
| 2u/1u and 4u/3u (slice before the change) | 736 ps |
| 4u/1u and 2u/4u | 764 ps |
| 3u/1u and 3u/4u | no vote |
| 3u/1u and 2u/3u | 880 ps, 40 ps wide |

In the 764 ps run e fell 352 ps after the edge clock and eb 61 ps later, and eb rose again 160 ps after that. EV rose only once eb was back high, 592 ps after the edge clock.

## Cause

At ss the latch nodes of a StrongARM with a near-zero input sit at the balance point (about 0.46 V) for some 250 ps, and their difference grows with a time constant of about 60 ps. A first inverter with a strong pull-up switches above that level, so both decided-side signals rise and both ports fall while the sampler is still undecided. The valid gate reads this correctly as no decision, but EV then waits for the losing port to recover, and the vote comes late or, when the clock falls first, not at all.

## Fix

Only the data sampler keeps the strong first inverters (4u/1u). Its input is settled at its sampling instant, 200 ps from any transition, so it never sits at the balance point in normal use, and the neighbour slice waits for exactly these ports. The edge sampler keeps balanced first inverters (2u/1u), which stay below the balance point long enough for its ports to fall one at a time. Both samplers use the 2u/4u port inverters.

With this split and the later changes of slice-delay-path.md, the plateau vote at ss comes 668 ps after the edge clock in the same scratch deck, and 683 ps in the full detector bench, where it is the worst case. The three hold runs give no false vote (slice-detector.md).
