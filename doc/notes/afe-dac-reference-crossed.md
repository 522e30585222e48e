# DAC reference at the crossed corners

## What was seen

The ring bench (spice/ring.sp, schematic, with tatrec_bias feeding the IDAC) was run at ss_cold before any change to the front end:

    signoff sim benches/crossed.toml ring --corner ss_cold

The mid-code case (coarse 64, fine 32) ran at 320 MHz, 36 % below 500 MHz. The operating points of the lowest and the highest code did not converge (gmin and source stepping failed, every node NaN), so fmin_mhz and fmax_mhz were printed empty, and the run was stopped at its 20 minute limit. On the current netlists, with the bench's operating point and windows mended (Ring benches at the crossed corners), the ring at ss_cold runs at 158.0, 318.6 and 451.3 MHz at the lowest, mid and highest codes (record crossed_ring in doc/runs, made by `make crossed CROSSED_BENCHES="ringstep ring"`, schematic). It cannot reach 500 MHz at any code and misses ring_high (at least 550 MHz) by 18 %. The failed operating points came from the retimer's dynamic nodes, which float while the ring is held, and not from the reference.

The current that the bias cell sinks at iref_dac, from operating points of the cell alone (scratch decks, iref_dac held at vdd - 0.5 V), spreads much further at the crossings than at the locked corners.

| Corner | iref_dac (uA) | against tt |
|---|---|---|
| tt | 20.0 | |
| ss | 22.2 | +11 % |
| ff | 20.6 | +3 % |
| ss_cold | 13.7 | -32 % |
| ff_hot | 30.9 | +54 % |
| tt_wcs | 17.6 | -12 % |
| tt_bcs | 23.2 | +16 % |
| ss_bcs | 28.2 | +41 % |
| ff_wcs | 15.8 | -21 % |

The ring runs at about 22 to 26 MHz per uA of reference at mid-code over the locked corners and ss_cold, so its frequency follows iref_dac almost in proportion.

## Cause

The DAC reference is the constant-gm core, whose current goes as 1/(mobility x R^2). The locked ss corner is hot with wcs resistors and the locked ff corner is cold with bcs resistors, so mobility and resistance cancel there. At ss_cold both lower the current, and at ff_hot and ss_bcs both raise it.

## Status

Not mended in the front end. Any reference built from kit resistors keeps the rppd corner (10 % either way), and a reference made flat in temperature loses the 11 % that the locked ss corner gains today. At ss the highest code reaches 640.7 MHz (record clock_corners_ring), only 16.5 % above 550 MHz, so such a reference would move the locked ss corner towards the ring_high row. A reference that holds iref_dac within about 20 to 25 uA at every corner also needs a coarse range that reaches higher above mid-code, so the two must be changed together with the clock generator. Until then ss_cold leaves the ring short of 500 MHz even at its top code, ff_wcs and tt_wcs reach only 602.5 and 619.6 MHz there (9.5 and 12.7 % above 550 MHz, against 16.5 % at the locked ss corner), and the crossings above the locked corners (ff_hot, ss_bcs) start the coarse search well above 500 MHz. What a fix of the ss_cold shortfall needs is worked out in Ring benches at the crossed corners.
