# Ring benches at the crossed corners

## What was seen

The first run of the ring and code-step benches at the crossed corners (benches/crossed.toml, schematic, netlists
from before the steered pump and the four-stage phase buffers) failed in three ways:

- ringstep at ss_cold stopped with "Transient op failed, timestep too small".
- ringstep at ff_wcs printed no worst_step_ps, because the measure a3 found nothing.
- The ring bench at ss_cold ran at 320 MHz at mid-code, and the operating points of the lowest and highest codes did
  not converge.

We repeated the failing parts on the current netlists and found two bench faults and one shortfall of the circuit.

## Operating point at ss and -20 C

The operating point of the ring fixture at ss_cold fails on the current netlists too. We split the fixture and ran
operating points of its parts at ss_cold with the DAC at code (0, 0) and the ring held (scratch decks under
build/work/clocking, schematic).

| Deck | Operating point |
|---|---|
| whole fixture | dynamic gmin, true gmin and source stepping fail, then "Transient op failed, timestep too small" |
| bias cell and clock generator | converges after dynamic gmin stepping, 1.8 s |
| five slices, phases held as the held ring leaves them | converges directly, 0.1 s |
| five slices and retimer | converges only by source stepping, 65 s |
| retimer, inputs held | converges only by source stepping, 8 s |
| retimer, inputs held, rshunt 1 Tohm | converges after dynamic gmin stepping, 1.8 s |
| whole fixture, rshunt 1 Tohm | converges after dynamic gmin stepping, 10 s |

The retimer is built from dynamic flops. While the ring is held every phase stands still, so their storage nodes
are tied to nothing but junction and subthreshold leakage. At ss and -20 C that leakage is smallest, the matrix is
nearly singular at those nodes, and no stepping method converges once the clock generator is added.

This is a bench fault, not a circuit one. While the ring runs, the clocks drive every dynamic node, and only the
operating point with the ring held leaves them floating. Both ring decks now set rshunt to 1 Tohm, which ties every node to ground through 1 Tohm and draws about 1 pA. At tt
it moves ctl by 0.1 uV at the lowest code, far below anything the benches measure.

## Windows

- The code-step deck changed codes at 6.2 ns and 14.4 ns, and its single-change cases (the 47/48 boundary) stopped
  at 14.4 ns. That leaves three settled edges after the change only while the ring at (47, 57) runs above about
  420 MHz. At ff_wcs it runs at 369 MHz there on the current netlists, so the third edge after the change fell past
  the end of the run. The deck now takes the period of a first run at (47, 57) and sets the change times and the end
  of each run from it, with 15 % to spare.
- The ring deck stopped each run a fixed time after its start, sized for the slowest locked corner. At ss_cold the
  lowest code needs more than 24 ns for six rising edges. The mid-code run now comes first in a 23 ns window, and every
  later window is stretched by 500 MHz over fmid when the ring is slower.

Neither change alters what is measured at the locked corners. The figures at tt, ss and ff in Clock generator,
section Results, were taken with the mended decks.

## Code steps at the crossings

The mended code-step deck runs at every crossing (record crossed_ringstep in doc/runs, made by
`make crossed CROSSED_BENCHES="ringstep ring"`, schematic, one nominal run per corner).

| Figure (ps) | ss_cold | ff_hot | tt_wcs | tt_bcs | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| ring at (47, 57) (MHz) | 284 | 667 | 395 | 489 | 524 | 369 |
| step_recentre_63_64_ps | -3.1 | -2.3 | 2.1 | 1.0 | -2.5 | 2.5 |
| step_fine_41_40_ps | -5.5 | -2.1 | 0.7 | 0.3 | -0.6 | -0.6 |
| step_recentre_64_63_ps | -3.0 | 3.0 | 5.1 | 4.5 | 3.9 | 3.4 |
| step_carry_23_24_ps | -7.5 | -0.2 | -0.3 | 0.1 | -0.5 | -3.3 |
| step_recentre_47_48_ps | -1.1 | -1.0 | -2.6 | -4.5 | -17.7 | 1.1 |
| step_recentre_48_47_ps | 14.1 | 3.8 | 9.7 | 8.6 | 5.6 | 6.7 |
| step_carry_31_32_ps | -0.2 | 1.1 | -0.2 | -0.6 | -0.3 | -1.0 |
| step_carry_32_31_ps | 0.5 | 0.3 | 1.0 | 0.5 | 0.4 | 1.2 |
| worst_step_ps | 14.1 | 3.8 | 9.7 | 8.6 | 17.7 | 6.7 |

The ring frequency at (47, 57) is the deck's first run. ring_code_step (at most 40 ps) holds at every crossing, with
17.7 ps at ss_bcs as the worst, again at the 47/48 boundary. At ss_cold the fine step and the small carry grow to
5.5 and 7.5 ps, most likely because the same switching charge is a larger share of the smaller ctl current there.

## Ring at the crossings

The mended ring deck runs at every crossing too (record crossed_ring in doc/runs, same command, schematic, one nominal
run per corner). By then the ring bench had been split, so it prints the end codes and the mid-code figures only.
iref_dac is the figure that the CTLE bench printed at each crossing on the same bias netlist (record crossed in
doc/runs).

| Figure | ss_cold | ff_hot | tt_wcs | tt_bcs | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| iref_dac (uA) | 13.7 | 30.9 | 17.6 | 23.2 | 28.2 | 15.8 |
| fmin_mhz | 158.0 | 385.0 | 220.3 | 276.6 | 315.8 | 199.2 |
| fmid_mhz | 318.6 | 734.6 | 442.2 | 545.2 | 571.5 | 417.2 |
| fmax_mhz | 451.3 | 948.0 | 619.6 | 745.3 | 713.6 | 602.5 |
| phase_err_ps | 1.7 | 2.8 | 2.8 | 3.1 | 1.6 | 2.8 |
| clocking_mw | 1.26 | 3.08 | 1.90 | 2.40 | 2.43 | 1.97 |

- ring_low (at most 450 MHz) holds at every crossing, with 385 MHz at ff_hot as the worst.
- ring_high (at least 550 MHz) misses at ss_cold, where the highest code gives 451.3 MHz. The ring cannot reach
  500 MHz there at any code, so the lane cannot lock at ss_cold.
- The other two crossings below the locked corners keep less margin than the locked ss corner (640.7 MHz). ff_wcs
  reaches 602.5 MHz and tt_wcs 619.6 MHz.
- At ff_hot and ss_bcs mid-code runs 50 % and 17 % fast. The lowest code still lies below 450 MHz, so 500 MHz is
  inside the range, well below mid-code.

## Cause of the ss_cold shortfall

The ring follows the DAC reference. At mid-code it runs at 23.3 MHz per uA of iref_dac at ss_cold and 24.4 MHz per uA
at tt, and iref_dac falls 32 % at ss_cold. The constant-gm core's current goes as 1/(mobility x R^2), and at ss_cold the
higher mobility of cold devices and the wcs resistors both lower it (DAC reference at the crossed corners). The highest
code gives 2863 units, 57 % above mid-code, which is not enough to make up for a 35 % slower mid-code.

## What a fix needs

Near the top of the range the ring at ss_cold gains 0.128 MHz per DAC unit. Reaching 550 MHz needs about 770 more
units at the highest code, 27 % more current than the 2863 units of today. Either of the following would give that,
if the top of the range stays close to linear:

- a DAC reference that gives at least about 17.5 uA at ss_cold, 13 % below tt instead of 32 %,
- a DAC whose highest code carries about 3640 units with the same reference, which changes the coarse step or the
  offset and so moves mid-code at every corner.

A flatter reference also lowers the ff_hot and ss_bcs ends, so the two must be chosen together (DAC reference at the
crossed corners, section Status). Neither is made now. The DAC reference belongs to the front end's bias cell, the
coarse range fixes the codes that the controller and the model use, and the model fits are being made from the
present circuits. Until then ss_cold stays a crossing at which the lane does not lock, and ring_high is missed there
by 18 %.
