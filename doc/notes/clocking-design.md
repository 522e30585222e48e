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

While ring_en is low, reset devices hold r0 to r4 low and r5 to r9 high. This state is consistent everywhere except at stage 0, so the ring starts from the same edge every time. ctl and rbp are left running while the ring is held, because pulling ctl down disturbed the DAC reference for about 0.1 us after release (see DAC gate kick at ring start). The held ring therefore draws the DAC current plus one starved stage fighting the reset devices. Every tap carries one NMOS and one PMOS reset-sized device (one of them a dummy), so the taps are loaded equally.

## Current DAC

Every DAC group is a block of the same unit device (source at vdd, gate at vbp) whose current is steered, never stopped. The DAC therefore draws its full-scale current (2863 units) at every code, and the code only decides how much of it reaches ctl.

| Group | Units | Control |
|---|---|---|
| offset | 768 (48 coarse units) | always into ctl |
| fine0 to fine5 | 1, 2, 4, 8, 16, 32 | binary |
| coarse0 to coarse3 | 16, 32, 64, 128 | binary |
| coarse4 to coarse6 | seven segments of 256 | thermometer, decoded in static CMOS |

The current into ctl at code (c, f) is (768 + 16 c + f) units, from 768 to 2863. The offset keeps one coarse step near 0.7 % of the frequency around 500 MHz.

Each switched group has three parts:

- the units, whose drains sit at vdd - 0.3 V or so (0.93, 0.83 and 1.00 V at tt, ss and ff),
- a static PMOS cascode with its gate at vcas, so that the unit drains do not move when the group changes side,
- a pair of PMOS switches to ctl and to the dump node, driven by cross-coupled NAND gates so that a switch closes only after its partner has opened.

Switch and cascode widths scale with the group current (1.5 um and 2 um per 16 units, at least 0.15 um). vcas comes from a 0.3u/0.3u PMOS diode fed by 36 units, decoupled to vdd by a cap_cmim. The dump node is an NMOS diode of 14 fingers of the ctl diode's device, which sits within 2 mV of ctl at mid-code at every corner. The reasons for this arrangement, and the attempts before it, are in DAC code steps while the ring runs.

vbp is the reference diode's gate through a 2 kohm rppd, which together with the gate bank filters the bias line. vbn is an NMOS diode fed by 36 units, which biases the DAC's cascode gate.

## Charge pump

Each of the five UP units and five DN units is copied from a replica of the ring's control diode (one finger on ctl), so that an UP unit is 2.06 % of the control current at every code and corner and a DN unit 36/38 of it (see the note "Charge pump mirrored from the control current"). Both are built as DAC groups: units, a static cascode (vcasp for UP, vcasn for DN, each from its own diode in the pump) and a pair of switches to ctl or to a shared dump node. UP uses PMOS switches with a NAND pair, DN uses NMOS switches with a NOR pair, so neither pair ever conducts together. The idle UP units feed the idle DN units at the dump node, and a standing current copied from the same replica keeps its NMOS diode level with ctl. cp_en gates every unit through the NAND that starts its path. On the DN side an extra inverter delays the signal that opens the switch to ctl, so both sides hold it one gate delay longer than the pulse, and the UP unit is a little larger to match the DN unit's charge (see Charge pump step per vote).

## Phase buffers

Each buffer has four inverters, skewed toward the rising edge, which starts every sampler's decision and clocks the retimer.

| Stage | NMOS | PMOS | Fingers |
|---|---|---|---|
| 1 | 0.5u | 1u | 1 |
| 2 | 0.8u | 3u | 1 |
| 3 | 5u | 2u | 2 |
| 4 | 5u | 16u | 4 |

The first stage loads its tap by about 2 fF, the same on every tap. The last drives a sampler clock input, the retimer's phase input and 20 fF of wire. The divider loads ph0 only. The sizing runs are in Phase buffer edges.

## Ports

| Cell | Ports |
|---|---|
| tatrec_ring | ctl ring_en r0 to r9 vdd vss |
| tatrec_idac | iref coarse0 to coarse6 fine0 to fine5 ctl vbp vbn vdd vss |
| tatrec_cp | up0 to up4 dn0 to dn4 cp_en ctl vdd vss |
| tatrec_clkbuf | a y vdd vss |

## Ring fixture

spice/ring_fixture.sp holds the ring block as the lane loads it, for every bench that runs the ring: tatrec_bias feeding iref, the clock generator, the five detector slices taking every phase, and the retimer and divider, with the lane's wire estimates. The slices' own UP and DN outputs stay inside, so the bench alone drives the pump. A deck that uses it includes spice/tatrec_clocking.sp and spice/tatrec_detector.sp itself.

| Port | Direction | Description |
|---|---|---|
| coarse0 to coarse6, fine0 to fine5 | in | DAC codes |
| up0 to up4, dn0 to dn4 | in | pump inputs |
| cp_en, ring_en | in | pump enable, ring release |
| inp, inn | in | slice inputs |
| ph0 to ph9 | out | phases |
| clk_word | out | word clock |
| vdd_clocking | supply | clock generator alone, so that its power can be read |
| vdd, vss | supply | bias, slices and retimer |

## Ring bench

spice/ring.sp and spice/ring_codes.sp run the fixture with the slice inputs at 0.8 V common mode and 10 mV apart behind 400 ohm, and every code, enable and pump input behind 200 ohm. The codes are DC, so each run starts from its own operating point with vbp and ctl settled. Frequency is taken from four periods of ph0 at vdd/2 from its second rising edge. The run fails if any crossing is missing.

spice/ring.sp is the ring bench of the specification's rows (ring_low, ring_high) and gives the end codes and the mid-code figures. spice/ring_codes.sp (bench ringcodes) repeats the mid-code run and adds the recentring steps, the coarse step and the pump, which no row uses. Split this way the ring bench took 7 to 10 minutes a corner, against 24 to 30 minutes for the single deck it replaces, which ran past the ring bench's limit of 20 minutes (both on this machine while other runs shared it).

In both decks the mid-code run comes first, in a 23 ns window that holds seven rising edges down to about 270 MHz. Every later window is sized for a ring at 500 MHz mid-code and is stretched by 500 MHz over fmid when the ring is slower, so the crossed corners keep their edges while the locked corners run in about the windows they always had. Both ring benches set rshunt to 1 Tohm. Without it the operating point does not converge at ss and -20 C (see the section on the operating point in Ring benches at the crossed corners).

| Figure | Bench | Meaning |
|---|---|---|
| fmin_mhz, fmax_mhz | ring | codes (0, 0) and (127, 63) |
| fmid_mhz | both | code (64, 32) |
| recentre_pct_c32, _c64, _c96 | ringcodes | change from (c, 40) to (c+1, 24), in percent |
| fcoarse_lsb_pct | ringcodes | one coarse step at mid-code, from (64, 32) and (64, 40) |
| phase_err_ps | both | worst error of ph1 to ph9 against n/10 of the period after ph0, at mid-code |
| clocking_mw | both | supply power of the whole clock generator at mid-code, buffers and divider included |
| cp_up_ps, cp_dn_ps | ringcodes | phase step from one 400 ps pulse on up0 or dn0 at mid-code |
| pump_up_pct, pump_dn_pct | ringcodes | frequency change with up0 or dn0 held on at mid-code, in percent of fmid (both printed as magnitudes) |

A quarter coarse step is about 0.17 % at mid-code, which bounds the recentring figures. The four-period window resolves about 0.05 % at the highest frequencies.

## Code-step bench

spice/ringstep.sp runs the same fixture and changes the codes while the ring runs. Each case starts from its own operating point at its first code, changes every bit of the next code through 200 ohm with 50 ps edges (and later every bit of a third code), and stops once three settled rising edges of ph0 follow each change. Two first runs, at (16, 7) and (111, 57), give the slowest and fastest periods, and each case's change times are interpolated between them in 1/t with 15 % to spare, so the first change falls just after the third rising edge of ph0. The pump is enabled with no votes, as in FINE between pulses.

The phase step of a change is the time of the change less the time at which the line through the settled edges after it reaches the same fractional edge as the line through the edges before it. A pure frequency change therefore reads zero, and a positive step means the ring moved ahead. Edges within one period and 1 ns after a change are left out, since ctl takes up to 2.5 ns to settle at ss. Each window after a change is measured again from a quarter period before its first edge, because `meas ... td=` reported a crossing 18 ps early when td fell just before an edge. If any edge is missing, or a window overlaps a change, the deck names the change and withholds worst_step_ps, so the row fails rather than pass on a stale value. tests/test_ringstep.py runs the deck's own control block on a synthetic ph0 with known steps.

| Figure | Change |
|---|---|
| step_recentre_C-1_C_ps | (C-1, 57) to (C, 41), recentring up across the boundary at coarse C, for C = 16, 32, 48, 64, 80, 96 and 112 |
| step_recentre_C_C-1_ps | (C, 7) to (C-1, 23), recentring down across the same boundary |
| step_fine_41_40_ps | (64, 41) to (64, 40), a fine step of one |
| step_carry_23_24_ps | (63, 23) to (63, 24), the carry from fine bits 0 to 2 into bit 3 |
| step_carry_31_32_ps | (65, 31) to (65, 32), the largest fine carry |
| step_carry_32_31_ps | (65, 32) to (65, 31), and back |
| worst_step_ps | largest magnitude of the 18 steps |

The project's row holds worst_step_ps to 40 ps (0.1 UI) at every corner. 500 MHz lies near coarse 67 at tt, 66 at ss and 58 at ff (see Results), and codes up to 127 are used at the crossed corners.

## Results

The figures below come from the schematic (xschem netlists with the kit's models and the lane's wire estimates, no extraction, no mismatch), one nominal run per corner. They are the records clock_corners_ring, clock_corners_ringcodes and clock_corners_ringstep in doc/runs, made by `make clock-corners`, which runs the three benches at tt, ss and ff. An earlier run of the single ring deck, before the split, gave the same figures to the last printed digit.

| Ring bench | tt | ss | ff |
|---|---|---|---|
| fmin_mhz, code (0, 0) | 245.4 | 262.8 | 251.6 |
| fmax_mhz, code (127, 63) | 677.6 | 640.7 | 740.7 |
| fmid_mhz, code (64, 32) | 488.7 | 493.7 | 519.8 |
| recentre_pct_c32 | -0.0003 | 0.0000 | 0.0038 |
| recentre_pct_c64 | 0.0000 | 0.0000 | 0.0169 |
| recentre_pct_c96 | 0.0010 | 0.0000 | 0.0000 |
| fcoarse_lsb_pct | 0.670 | 0.585 | 0.669 |
| phase_err_ps | 3.0 | 2.3 | 2.4 |
| clocking_mw | 2.12 | 2.01 | 2.49 |
| cp_up_ps | 6.90 | 5.91 | 5.75 |
| cp_dn_ps | 6.81 | 6.19 | 7.95 |
| pump_up_pct | 1.59 | 1.35 | 1.65 |
| pump_dn_pct | 1.51 | 1.33 | 1.61 |

At every corner fmin stays at least 40 % below 450 MHz and fmax at least 16 % above 550 MHz, and mid-code lies within 4 % of 500 MHz. From fmid and the coarse step, 500 MHz lies near coarse 67 at tt, 66 at ss and 58 at ff. The steered DAC gives the same current at (c, 40) and (c+1, 24), so the recentring figures sit at the bench's resolution. Only a mismatch run can show the real recentring error. The clock generator draws 0.7 mW more than in the first lane at tt, about 0.5 mW of it in the four-stage phase buffers and most of the rest in the DAC's full-scale current. The pump figures are discussed in Charge pump step per vote.

The code-step figures of the first bench, which stepped across the 47/48 and 63/64 boundaries only, were 9.4, 12.9
and 4.1 ps at worst (record clock_corners_ringstep). Across every boundary the bench finds the downward recentring
from (16, 7) to (15, 23) at 32.8, 45.5 and 26.2 ps at tt, ss and ff, so the row is missed at ss. Every boundary from
48 up stays within 17 ps, and every fine step and carry within 4.6 ps. The figures, the cause and the proposed fix are
in Code steps at the coarse segment boundaries (doc/notes/clocking-code-step-boundaries.md).

## Open points

- No mismatch run has been made, so phase spacing, recentring and the code steps are nominal figures only.
- ringcodes took 23 to 28 minutes a corner on this machine while other runs shared it, against its limit of 40 minutes.
- The DN pulse moves the phase 38 % further than the UP pulse at ff (Charge pump step per vote).
- At ss_cold the highest code gives 451 MHz, so the ring cannot reach 500 MHz and misses ring_high at that crossing (Ring benches at the crossed corners).
