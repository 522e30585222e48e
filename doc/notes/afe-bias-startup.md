# DAC reference start-up

The start-up of the bandgap in tatrec_bias compares vbe_one with the Vbe of a third PNP and holds gate_p down until Q1 conducts. It replaces a start-up that sensed the output mirror, which let go in a state where the core ran on its resistors alone. In operation M7's gate sits at 0 V, and iref_dac is within 0.1 % of its value before the change at all nine corners.

## Circuit

| Device | Size | Purpose |
|---|---|---|
| MP7 | 1 um / 2 um | an eighth of a core branch into Q3 |
| Q3 | pnpMPA 2 um x 2 um, m = 8 | vbe_ref, the threshold for vbe_one |
| MN9, MN10 | 2 um / 2 um | comparator pair, vbe_one against vbe_ref |
| MP8, MP9 | 2 um / 2 um | mirror load, output on running |
| MN11 | 1 um / 4 um | comparator tail from vbn, 0.4 to 0.65 uA |
| MN12 | 0.3 um / 5 um | pull-down on running, 0.1 to 0.25 uA |
| M5, M6 | 1 um / 1 um | inverter from running to start |
| M7 | 0.3 um / 2 um | pulls gate_p down while start is high |

Q3 has eight emitters and carries an eighth of the branch current, so vbe_one rises above vbe_ref once Q1 carries more than 1/64 of its branch. In operation Q1 carries from a quarter (ss_cold) to nearly half (ff_hot) of its branch, and vbe_one sits 58 to 111 mV above vbe_ref. With both PNPs off, Q1 carries nothing while Q3 still gets its share, so vbe_ref is the higher input and running stays low. As soon as Q1 conducts, the eight-emitter side takes more current at the same voltage than the single one, vbe_eight falls below vbe_one, and the amplifier pulls gate_p down without help.

The comparator's tail comes from vbn, which R4 feeds from the supply. At power-up both comparator inputs are near 0 V and the pair carries nothing, so MN12 holds running low and start goes high with the supply. M7 then pulls gate_p down until the core runs.

M5 is the PMOS half of an inverter rather than a weak pull-up. In the resistor-only state running only falls to the comparator's tail (0.28 V at tt), and a weak pull-up loses to M6 at that gate voltage (see the failures below).

## Low supply

Below the supply at which the amplifier can hold gate_p low enough for the core, M7 alone keeps the core up. When start falls there, the core current collapses within about 100 ns, vbe_one drops under vbe_ref and start rises again, so the start-up chatters with a period near 150 ns and start swinging between 0 V and about 0.8 V. In scratch slow ramps with a 5 ns step (samples 1, 6 and 17, schematic), this lasts from about 0.75 V to 1.0 V of supply at ss_cold and from 0.6 V to 0.91 V at tt. At ff_hot only sample 1 chatters, from 0.48 V to 0.55 V. It ends well before the 1.14 V minimum supply, and every ramp ends at the operating-point current. We did not find a cheap change that removes it (see the failures below). The bench's 200 ns step on the slow ramp does not resolve the chatter, and its end figures agree with the 5 ns runs. One scratch ramp of 10 us (ss_cold, sample 6) stopped with a time step too small at Q1 during the chatter, while none of the bench's ramps has.

## The state it removes

With both PNPs off, each Vbe node carries its branch current through its own 810-square rppd. The two nodes then differ only by the mismatch of MP1 against MP2 and of R2 against R3. At about 1 uA the PMOS branches run in weak inversion, so a mV of threshold mismatch is a few percent of current and a few mV at the nodes. The 9 to 8 pair gives about 4 mV of offset in favour of starting, and the mismatch outweighed it in 6 of 30 samples at tt and 9 of 30 at ss_cold (table below). vbe_eight then sits above vbe_one and the amplifier holds gate_p up.

In tt sample 1 of the present bench on the previous cell, the slow ramp ends at 4.38 uA with vbe_one at 0.213 V, vbe_eight at 0.217 V, the amplifier's tail at 0.063 V and gate_p at 0.81 V (node voltages read in a scratch copy of the deck, schematic). The previous start-up sensed out_low, the gate of the output mirror. MP6 copies 4.25 branches, which lifts out_low to 0.29 V in this state. That is enough for M6 (1 um / 1 um) to beat the 0.15 um / 10 um pull-up, so start fell and M7 let go.

The previous cell at commit 0f0221e, run in the present bench:

| Corner | Stuck after the slow ramp | Their currents | Stuck after the fast ramp |
|---|---|---|---|
| tt | 6 of 30 (samples 1, 11, 12, 19, 22, 26) | 4.2 to 8.5 uA | none |
| ss_cold | 9 of 30 | 4.0 to 10.1 uA | none |
| ff_hot | none | | none |

    signoff sim signoff/tatrec.toml bias --corner tt --samples 30 -j 2 --out build/runs/old_cell_tt
    signoff sim signoff/tatrec_pvt.toml bias --corner ss_cold,ff_hot --samples 30 -j 2 --out build/runs/old_cell_pvt

## Bench

The bias bench (spice/bias.sp) runs one instance of the cell into a copy of the DAC's reference diode. The operating point, a 100 us ramp from 0 V and a 1 ns ramp all use it, so every figure of a sample comes from the same die. The previous deck ran a second instance on its ramp, which in a mismatch sample draws its own devices.

| Figure | Meaning |
|---|---|
| iref_ua | DAC reference current at the operating point |
| rppd_ohm_sq, iref_rppd_mv | rppd sheet resistance and the current times 47.5 squares |
| sense_margin_mv | vbe_one minus vbe_ref at the operating point |
| start_gate_mv | gate of M7 at the operating point |
| start_slow_ua | current 20 us after a 100 us ramp |
| start_fast_ua | current 20 us after a 1 ns ramp |
| start_ua | the lower of the two, locked at 15 uA or more in every one of 30 samples (row bias_start) |
| start_error_pct | start_ua against iref_ua |

The deck integrates with Gear. With the trapezoidal rule the diode's current still rings from point to point 20 us after the fast ramp, though every node voltage has settled. A sample costs about 1.2 CPU seconds, so the 30 samples at tt take 20 s and the 60 at ss_cold and ff_hot take 37 s with -j 2.

## Figures

All figures are from the schematic.

Nominal corners:

    signoff sim signoff/tatrec.toml bias --corner tt,ss,ff --samples 0 -j 2 --out build/runs/start_nominal
    signoff sim benches/crossed.toml bias --corner ss_cold,ff_hot,tt_wcs,tt_bcs,ss_bcs,ff_wcs --samples 0 -j 2 --out build/runs/start_crossed

| Corner | tt | ss | ff | ss_cold | ff_hot | tt_wcs | tt_bcs | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|---|
| iref_ua | 22.092 | 18.859 | 25.502 | 19.856 | 23.877 | 20.088 | 24.517 | 22.620 | 20.843 |
| before the change (uA) | 22.09 | 18.86 | 25.50 | 19.86 | 23.90 | 20.09 | 24.52 | 22.62 | 20.84 |
| start_ua | 22.092 | 18.859 | 25.502 | 19.856 | 23.877 | 20.088 | 24.517 | 22.620 | 20.843 |
| sense_margin_mv | 78.3 | 109.7 | 61.6 | 61.6 | 109.1 | 78.4 | 78.2 | 109.4 | 61.6 |

start_error_pct is under 0.0002 % at every corner, and start_gate_mv is 0.011 mV or less. The largest change against the previous cell is at ff_hot (-0.08 %). There the old start node was not pulled fully to 0 V, and M7 leaked a little more current from gate_p at 110 C.

Mismatch samples:

    signoff sim signoff/tatrec.toml bias --corner tt --samples 30 -j 2 --out build/runs/start_tt
    signoff sim signoff/tatrec_pvt.toml bias --corner ss_cold,ff_hot --samples 30 -j 2 --out build/runs/start_pvt
    signoff sim signoff/tatrec.toml bias --corner tt --samples 100 -j 2 --out build/runs/start_tt_100
    signoff sim signoff/tatrec_pvt.toml bias --corner ss_cold,ff_hot --samples 100 -j 2 --out build/runs/start_pvt_100

| Corner | Samples | start_ua (uA) | largest start_error_pct | sense_margin_mv |
|---|---|---|---|---|
| tt | 30 | 21.44 to 23.10 | 0.00023 % | 76.1 to 80.1 |
| ss_cold | 30 | 19.21 to 20.83 | 0.00025 % | 59.1 to 63.8 |
| ff_hot | 30 | 23.28 to 24.81 | 0.00021 % | 107.3 to 110.6 |
| tt | 100 | 21.02 to 23.10 | 0.00023 % | 75.2 to 80.3 |
| ss_cold | 100 | 18.77 to 20.83 | 0.00026 % | 57.9 to 63.9 |
| ff_hot | 100 | 22.91 to 24.81 | 0.00043 % | 106.6 to 110.7 |

Every sample starts on both ramps, and the operating point of every sample is the running one. The margin has a sigma of about 1.2 mV at ss_cold, so its narrowest value in 100 samples (57.9 mV) leaves the comparator far from its trip point.

Scratch runs outside signoff (the same deck and netlist, driven by a local script) agree. We ran samples 1 to 30 at ss, ff, tt_wcs, tt_bcs, ss_bcs and ff_wcs, and ramps of 10 ns, 100 ns, 1 us, 10 us, 1 ms and 3 ms on samples 1 to 6 at tt, ss_cold and ff_hot. Every one ended at the operating-point current. A slow ramp at tt lets go of M7 near 0.88 V of supply with no ringing of start or gate_p.

The ring fixture's operating point (spice/ring.sp up to its control section, op at code 0 and at mid-code, nominal at the nine corners) converges with the same two gmin stepping notes as with the previous cell, and iref moves by less than 0.1 mV (scratch).

## Failures on the way

Each attempt ran the two mismatch commands given above for the previous cell, on the schematic, with --out folders named after it (try_NAME_tt and try_NAME_pvt).

- **M6 sensing vbe_one**: the old start-up with M6's gate moved from out_low to vbe_one still left 6 of 30 samples at tt (5.7 to 8.5 uA) and 9 of 30 at ss_cold (6.3 to 10.1 uA) after the slow ramp, none at ff_hot (try_vbe_one). An NMOS threshold lets go near 0.3 V, far below the PNPs' turn-on, and the resistor-only state holds above it too. The threshold has to come from a PNP.
- **Comparator into the weak pull-up**: with the comparator in place but M5 still the 0.15 um / 10 um pull-up with its gate at vss, 4 of 30 samples at tt (10.7 to 11.1 uA) and 3 of 30 at ss_cold (12.4 to 12.9 uA) stuck after the slow ramp (try_weak_pullup). In a scratch probe of one such sample, running fell only to 0.28 V, M6 pulled start to 0.2 V against the pull-up, and M7 could not overcome the amplifier. M5 now takes its gate from running.
- **No pull-down on running**: without MN12 all 30 samples at ss_cold stayed at 0.0002 uA on both ramps, while tt and ff_hot started (try_no_pulldown). With no input on the comparator at power-up, running floated high and held start low.
- **Trapezoidal integration**: with the final cell and the deck on its default integration, 2 of 30 samples at tt and 5 of 30 at ss_cold stopped in the slow ramp with a time step too small at Q1 (at 66 to 83 us, around the time the start-up lets go), and start_fast_ua read from -2.3 % to +2.3 % off the operating point at ss_cold and up to 1.3 % at tt (try_trap). Gear removes both.
- **Damping the low-supply chatter**: a 10 um x 10 um MIM from start or from running to vss, M5 at 0.3 um / 8 um, or M7 at 0.3 um / 8 um each left the chatter in place, starting between 0.66 and 0.80 V of supply and lasting to between 0.89 and 0.98 V at ss_cold, and to between 0.72 and 0.86 V at tt (scratch slow ramps with a 5 ns step, sample 6, schematic). The loop through gate_p has far more gain than such a pole can tame, and the chatter ends below the supply range, so the cell keeps the sizes above.
