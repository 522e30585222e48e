# Clock generator

The clock generator turns the DAC codes and the detector's UP and DN pulses into ten phases 200 ps apart at 500 MHz. It is built from four leaf cells (tatrec_idac, tatrec_cp, tatrec_ring, tatrec_clkbuf) and the divider, joined in spice/tatrec_clocking.sp. All current in the ring comes from one reference: iref enters a diode of 100 unit PMOS devices (0.5u/2u), so a DAC unit is iref/100 (about 0.2 uA at tt), and every DAC and pump source is a multiple of that unit.

## Ring

The ring has five pseudo-differential stages. Each stage is two current-starved inverters, one on the true side and one on the complement side, and a weak cross-coupled latch between the two outputs that keeps them complementary. The NMOS starve devices take their gate from ctl, where a diode (m=25, 1u/0.3u) takes the whole DAC and pump current. The PMOS starve devices take their gate from rbp, a PMOS diode fed by an NMOS copy of the stage current, so pull-up and pull-down currents match at every corner. Each inverter is starved by 4/25 of the ctl current and each latch by 1/25.

The stages invert, so five of them close the ring directly with no crossing between the rails. A crossing would add a sixth inversion and turn the ring into a latch. Every tap is taken on a rising edge, which keeps the buffer delay the same on every phase.

| Tap | Node | Rises at |
|---|---|---|
| r0, r2, r4 | true outputs of stages 0, 2, 4 | 0, 400, 800 ps |
| r6, r8 | true outputs of stages 1, 3 | 1200, 1600 ps |
| r1, r3 | complement outputs of stages 1, 3 | 200, 600 ps |
| r5, r7, r9 | complement outputs of stages 0, 2, 4 | 1000, 1400, 1800 ps |

While ring_en is low, reset devices hold r0 to r4 low and r5 to r9 high. This state is consistent everywhere except at stage 0, so the ring starts from the same edge every time. ctl and rbp are left running while the ring is held, because pulling ctl down disturbed the DAC reference for about 0.1 us after release (see clocking-vbp-kick.md). The held ring therefore draws the DAC current plus one starved stage fighting the reset devices. Every tap carries one NMOS and one PMOS reset-sized device (one of them a dummy), so the taps are loaded equally.

## Current DAC

The DAC output is the sum of the groups below, all of the same unit device with source at vdd and gate at vbp. Each switched group reaches ctl through a PMOS switch whose source is the group's drain, sized with the group current (see clocking-dac-headroom.md).

| Group | Units | Control |
|---|---|---|
| offset | 768 (48 coarse units) | always on |
| fine0 to fine5 | 1, 2, 4, 8, 16, 32 | binary |
| coarse0 to coarse3 | 16, 32, 64, 128 | binary |
| coarse4 to coarse6 | seven segments of 256 | thermometer, decoded in static CMOS |

The current at code (c, f) is (768 + 16 c + f) units, from 768 to 2863. The offset keeps one coarse step near 0.7 % of the frequency around 500 MHz. vbp is the reference diode's gate through a 2 kohm rppd, which together with the gate bank filters the bias line. vbn is an NMOS diode fed by 36 units, from which the pump's DN units are copied 1:1.

## Charge pump

Each of the five UP units is 36 DAC units (about 7 uA at tt). It is always on and is steered either into ctl or into a PMOS dump to ground, whose source sits near ctl. Each DN unit copies the vbn diode and is steered either out of ctl or out of an NMOS follower from vdd. Steering keeps the source devices' drains within about 0.2 V of ctl, so a pulse injects little charge and does not kick vbp. cp_en gates every unit through the same NAND that drives the switches. One unit moves the ring by 1.2 % (UP) to 1.3 % (DN) of its frequency at tt while it is on.

## Phase buffers

Each buffer is two inverters. The first (0.5u/1u) loads its tap by about 2 fF, the same on every tap. The second (2u/4u) drives a sampler clock input, the retimer's phase input and 20 fF of wire. The divider loads ph0 only.

## Ports

| Cell | Ports |
|---|---|
| tatrec_ring | ctl ring_en r0 to r9 vdd vss |
| tatrec_idac | iref coarse0 to coarse6 fine0 to fine5 ctl vbp vbn vdd vss |
| tatrec_cp | up0 to up4 dn0 to dn4 cp_en vbp vbn ctl vdd vss |
| tatrec_clkbuf | a y vdd vss |

## Ring bench

spice/ring.sp loads the clock generator as in the lane: tatrec_bias feeds iref, the five detector slices take every phase with their inputs at 0.8 V common mode and 10 mV apart, and the real retimer and divider take their phases. The codes come from DC sources, so each run starts with vbp and ctl settled. Frequency is taken from four periods of ph0 at vdd/2 from its second rising edge. The run fails if any crossing is missing.

| Figure | Meaning |
|---|---|
| fmin_mhz, fmax_mhz, fmid_mhz | codes (0, 0), (127, 63) and (64, 32) |
| recentre_pct_c32, _c64, _c96 | change from (c, 40) to (c+1, 24), in percent |
| fcoarse_lsb_pct | one coarse step at mid-code, from (64, 32) and (64, 40) |
| phase_err_ps | worst error of ph1 to ph9 against n/10 of the period after ph0, at mid-code |
| clocking_mw | supply power of the whole clock generator at mid-code, buffers and divider included |
| cp_up_ps, cp_dn_ps | phase step from one 400 ps pulse on up0 or dn0 at mid-code |

A quarter coarse step is about 0.17 % at mid-code, which bounds the recentring figures. The four-period window resolves about 0.05 % at the highest frequencies.

## Results

Ring bench, schematic, one run per corner with bias, slices, retimer and divider as loads.

| Figure | tt | ss | ff |
|---|---|---|---|
| fmin_mhz | 246.5 | 263.9 | 253.0 |
| fmax_mhz | 685.7 | 645.0 | 753.8 |
| fmid_mhz | 494.2 | 496.9 | 528.5 |
| recentre_pct_c32 | 0.011 | 0.013 | 0.011 |
| recentre_pct_c64 | 0.007 | 0.009 | 0.007 |
| recentre_pct_c96 | 0.006 | 0.006 | 0.006 |
| fcoarse_lsb_pct | 0.67 | 0.56 | 0.73 |
| phase_err_ps | 5.7 | 7.6 | 4.2 |
| clocking_mw | 1.41 | 1.33 | 1.65 |
| cp_up_ps | 4.8 | 3.9 | 5.1 |
| cp_dn_ps | 5.3 | 4.9 | 5.6 |

The code range covers 432 to 572 MHz (450 to 550 MHz with 4 % to spare) at every corner, and mid-code stays within 6 % of 500 MHz. At tt, 500 MHz lies near code (65, 44), interpolated from the fine step of 0.21 MHz at mid-code.

## Open points

- The pump step is measured with a 400 ps pulse. Scaled to the slice's measured UP/DN widths (215 to 300 ps at ss), one vote moves the phase by only 2.1 to 3.7 ps at ss, below the 4 ps that the loop plan needs. The UP unit is also about 20 % weaker than the DN unit at ss. Because the detector's widths at ss and ff differ by a factor of two, a larger unit alone cannot hold 4 to 8 ps at both corners.
- The phase buffers' edges are too slow (clocking-clkbuf-edges.md).
- No mismatch run has been made, so phase spacing and carry error are nominal figures only.
