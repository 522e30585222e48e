# DAC reference from a bandgap

The DAC reference (iref_dac) now comes from a current-mode bandgap over rppd in tatrec_bias. It replaces the constant-gm core, whose current goes as 1/(mobility x R^2) and spread from 13.7 uA at ss_cold to 30.9 uA at ff_hot (doc/crossed-corners.md), so that at ss_cold no code reached 500 MHz and at ff_hot the reset code ran the ring at 735 MHz.

## Choice

The plan offered two routes: a bandgap that starts at 1.14 V and -20 C, or a range setting of the DAC reference chosen by the search before the coarse code. We took the bandgap.

- The ring alone, fed an ideal 20 uA, runs its mid-code at 430 MHz at ss_cold and 534 MHz at ff_hot (scratch runs of the ring fixture at the nine corners, schematic). That is 0.86 to 1.07 times 500 MHz, inside the 0.79 to 1.25 that the reset setting must hold. A range setting leaves the reset setting's mid-code to the reference, and with the constant-gm core it spread 319 to 735 MHz, so a range setting needs a flat reference anyway.
- With a current of a flat voltage over rppd, the rppd spread (-10.6 % to +11.9 %) stays in the reference. The scratch runs put the ring at 0.85 to 1.21 times 500 MHz at mid-code, 584 MHz or more at the top code and 0.9 % or less for a coarse step near 500 MHz at every pairing. That meets the coverage with one range, so the controller's search and the recentring rule (coarse unit exactly 16 fine units) are unchanged.
- The margins left are small: 2 to 3 % on the top code at ss_cold and on mid-code at ff_hot. A range setting stays the route to take if a later change eats them.

## Circuit

- Core: two PMOS branches of 4.8 uA into a substrate PNP (pnpMPA, 2 um x 2 um) and, through R1 (126 squares), into eight of them, each node with its own 810-square rppd to ground. Each branch carries Vbe/R2 + dVbe/R1, so the current goes as 1/R of rppd with a voltage that holds within about 4 % over the nine corners (iref_rppd_mv of the bias bench).
- Amplifier: an NMOS pair at the Vbe nodes with a PMOS mirror, gate_p compensated by 1.4 pF. Its tail comes from the CTLE tail reference (vbn), which needs no start-up.
- The pair is 9 fingers against 8. The 4 to 6 mV of offset removes the state in which both branches run on their resistors alone at equal voltages, which a symmetric pair accepts at any current (the operating point found 4.7 uA at tt_bcs). Mismatch outweighs it in some dice (6 of 30 samples at tt, 9 of 30 at ss_cold), which the start-up covers.
- A start-up holds gate_p down until Q1 conducts, sensing vbe_one against a third PNP (see the note "DAC reference start-up").
- Output: MP6 is 4.25 branches into a stacked NMOS diode and a cascoded mirror, because the DAC's diode sits anywhere from 0.62 to 0.85 V over the corners.

## Failures on the way

- **npn13G2 core**: the operating point failed at ss and ff_hot ("temperature limiting function received NaN", then gmin and source stepping failed). The model carries a self-heating node. The substrate PNP has none and gives 0.80 V at -20 C, which still leaves 0.34 V for the PMOS branches at 1.14 V.
- **Systematic offset of 2.5 to 5.7 mV**: the core PMOS ran at twice the current density of the amplifier loads, so gate_p and mirror_p sat 70 mV apart. Matching the densities brought it under 0.7 mV, and the current spread from +-5 % to +-3 %.
- **Resistor-only state**: start-up sensing the output or vbe_one did not tell this state from a running core at the cold corners, where it lies up to about 0.5 V. The 9 to 8 pair removes it at nominal, but after a slow supply ramp 6 of 30 mismatch samples at tt and 9 of 30 at ss_cold still stopped there. The start-up now compares vbe_one with a PNP (note "DAC reference start-up").
- **Operating points that failed in the benches**: with the amplifier's tail copied from gate_p, the gmin and source stepping failed at most corners in the ring and pump decks. The ringcodes-style share deck at tt, coarse 64, then ended with no solution at all. The amplifier then had no bias until the core ran, so the solution jumped as the stepping woke it. With the tail taken from vbn, the bias bench's operating point converges at the first Newton run at all nine corners (scratch op runs), and so does that share deck.

- **Lane bench refused the cell**: the first `make lane-pvt` stopped before any simulation with "unknown subcircuit in a cell: XQ1 ... pnpMPA", because the lane bench's check of the netlists knew only the MOS, resistor and MIM devices. pnpMPA is now one of the kit devices that check accepts (benches/lane.py), and the run was repeated.

## Figures

Bias bench (spice/bias.sp, schematic), the current into a copy of the DAC's reference diode, with the start-up that sensed the output. Runs: `make clock-corners` and `make crossed` (doc/runs/clock_corners_bias.txt, crossed_bias.txt). The present start-up holds these within 0.1 % (ff_hot 23.88 uA), and its figures after a supply ramp are in the note "DAC reference start-up".

| Corner | tt | ss | ff | ss_cold | ff_hot | tt_wcs | tt_bcs | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|---|
| iref_dac (uA) | 22.09 | 18.86 | 25.50 | 19.86 | 23.90 | 20.09 | 24.52 | 22.62 | 20.84 |
| times rppd of 47.5 squares (mV) | 271.2 | 258.7 | 280.0 | 266.1 | 268.4 | 271.1 | 271.0 | 254.1 | 279.3 |

The ring against 500 MHz is in doc/crossed-corners.md. At the two locked crossings (ring bench with the extracted slice, signoff/tatrec_pvt.toml) it runs 215.8 / 427.3 / 586.6 MHz (lowest, mid, highest code) at ss_cold and 307.2 / 609.8 / 820.4 MHz at ff_hot, with a coarse step near 500 MHz of 0.49 % and 0.89 %.

The process spread left (ss about 4 % under ff) comes with the MOS corner, not the PNP's. It was not traced further.
