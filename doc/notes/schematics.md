# Leaf schematics

Every leaf cell is an xschem sheet in xschem/, drawn and kept by hand. Devices are placed as the signal flows, with
inputs at the left, outputs at the right, vdd along the top and vss along the bottom, and differential halves
mirrored about a centre line. Wires carry the signal path and the rails. Labels join supplies, bodies, bias lines
and nets that would otherwise cross a branch, and lab_wire names sit on the internal nets, so the netlist keeps the
names that benches probe (v(xafe.xctle1.source_p), v(xbias.vbe_ref)). Each device or group carries a short note with
the reason for its size. The kit resistors hide their long resistance expression (hide_texts=true), and their note
gives the value and size instead. `make schematic-plot` exports doc/plots/ctle_schematic.png from the CTLE sheet.

## Sub-cells

Regular structures are drawn once and placed as instances. A sub-cell is netlisted inside its parent's file and is
not a cell of its own in the signoff configuration.

| Sub-cell | Parent | Placed as |
|---|---|---|
| tatrec_ring_stage | tatrec_ring | five instances around the loop |
| tatrec_cp_unit | tatrec_cp | one bus instance xunit[0:4], one UP/DN pair a unit |
| tatrec_idac_driver | tatrec_idac | one instance a bit, 17 in all |
| tatrec_idac_switch | tatrec_idac | cascode and steering switches of one 16-unit coarse unit, instance m = units |
| tatrec_retimer_flop, tatrec_retimer_latch | tatrec_retimer | 47 flops and 10 latches |
| tatrec_slice_sampler, tatrec_slice_trim | tatrec_slice | two StrongARM cores, four trim banks |

No sub-cell takes a size parameter, because netgen does not evaluate subcircuit parameters and compares them as
property errors. The DAC's current sources stay on the parent sheet beside their switch instance, each with its own
m, as the NAND drivers do not scale with the unit count. The fine bits 0 to 3 are drawn flat, as their cascode and
switches sit at the kit's minimum width and do not scale either.

## Redrawing and its check

The sheets replace ones written by Python generators (xschem/generate/, removed), which placed devices on a grid
with a net label on every pin and no wires. `make compare-netlists` netlists each old sheet from the last commit
that held them (313660f) and compares it with the new netlist in netgen, with the kit's LVS setup and sizes held
exactly (mk/netgen_compare.tcl), and also requires the same .subckt statement (record doc/runs/compare_netlists.txt, all ten cells match). The flat cells (term, bias, ctle, clkbuf,
div2) give netlists identical to the old ones apart from the sch_path line, and so do the retimer and its sub-cells.
The ring, pump, DAC and slice differ in text only by the sub-cell lines, and netgen matches them uniquely.

Device order is kept wherever a flat cell allows it, because a mismatch sample draws each device in element order
and the CTLE offset and bias start-up rows run 30 samples. The ring's stages sit where the old stage devices were, so
its order holds. The pump now draws UP0, DN0, UP1 and so on, and the DAC's drivers and switches move into sub-cells,
so the mismatch samples of the lane deck (make lane-mismatch-ss) draw those blocks differently from before. No CI
row samples them.

The ring and retimer benches (spice/ring.sp, spice/ring_codes.sp, spice/retimer.sp) were written by generators too.
They are now plain decks with their runs in control loops, and the ring decks take their code bits from the
code_bits subcircuit that the ring point and DAC sweep decks use. On the schematic at tt (`signoff sim` of the
ring, ringcodes and retimer benches before and after, at ce23878 for the ring decks) every figure came out the
same except two. The ring's phase_err_ps went from 1.11388 to 1.11288 ps, with the code bits from behavioural
sources in place of fixed ones, and the retimer's retimer_setup_ps from 705.48 to 705.51 ps, because the new pulse
sources add a breakpoint after their last pulse. The retimer's figures at ss and ff were identical. spice/channel_gen.py
stays, as the file it writes is the channel's fitted ladder, data rather than a bench.

## Failures on the way

- ngspice 45 does not multiply an instance's m with an inner device's m, it replaces it. A test instance with m=2
  around a source of m=16 simulated as m=2. The DAC switch cell therefore keeps every inner device at m=1, and its
  ctl current at tt matched the old cell to 4e-8 over 12 codes and through the 63 to 64 carry (schematic, operating
points and one transient of the old and new DAC netlists in scratch decks, not kept).
- The kit's netgen setup allows 1 % on w and l, so a 3.56 um switch typed as 3.57 um compared as a match. The
  comparison now loads mk/netgen_compare.tcl, which holds sizes to 1 ppm, and the same change fails it.
- xschem's SVG export from the project root draws the project's own sub-cells as missing symbols, although the
  netlister finds them, and `-n` writes a simulations/ folder into the working folder. The plot target exports only
  the CTLE, which has no sub-cell, and runs without -n.
