# Charge pump mirrored from the control current

## Design

The pump's units are now copied from a replica of the ring's control diode, so that an UP or DN unit is a fixed share of the control current at every code and corner. Before this change each UP unit was 38 DAC units from vbp and each DN unit four fingers of the DAC's vbn diode (36 units). That share of the control current was about 2 % only because the constant-gm reference kept the lock code near 64. With a flat reference the lock code moves from about 1450 to 2600 DAC units across the pairings, and a fixed pump would spread the phase step per vote by about 1.8 to 1 before the detector's pulse width is counted, against 2 to 1 in total.

The mirror works as follows:

- MREP, one 1u/0.3u finger with its gate on ctl, is the same device as the ring's diode (XMD, m=25), so it carries 1/25 of the control current.
- MREPC, a cascode, holds MREP's drain at the dump level (about ctl) so that both devices see nearly the same drain voltage. Its gate, vlevel, is an NMOS diode (MLEVEL) at the cascode's current density stacked on pump_dump.
- MPB, a PMOS diode of 71 DAC-sized fingers (0.5u/2u), takes the replica current on pbias. Every other pump bias is copied from pbias: the UP units (38 fingers each), the nbias diode feed (36 fingers into four 1u/2u fingers, which the DN units copy), the cascode gate branches and the dump's standing current.

The pump has no vbp or vbn port any more. The idac keeps its vbn output, which biases its own cascode.

| Port | Direction | Description |
|---|---|---|
| up0 to up4, dn0 to dn4 | in | pump pulses |
| cp_en | in | pump enable |
| ctl | inout | ring control node, sensed and driven |
| vdd, vss | supply | |

## Sizes

| Device | Size | Reason |
|---|---|---|
| MREP | 1u/0.3u, m=1 | the ring diode's finger, so its current is 1/25 of the control current |
| MREPC | 1u/0.3u, m=5 | about 14 mirror fingers of current per finger, the same density as MLEVEL, so its source sits one gate voltage below vlevel, at the dump level |
| MPL, MLEVEL | 32 fingers into 1u/0.3u m=2 | 16 fingers' current per finger. The 32 fingers come out of the dump's former 128, so the dump diode's current is unchanged |
| MPB | 0.5u/2u, m=71 | about one DAC unit per finger at the tt lock code, so the copies have the DAC's headroom. 71 was set by simulation so that an UP unit is 2.06 % of the control current at tt |
| MU0 to MU4 | 38 fingers each | 38/71 of the replica, as today's 38 units at the tt lock code |
| MPN, MNB | 36 fingers into 1u/2u m=4 | DN unit is 36/38 of an UP unit, as before |
| MNCP, MPCN | 4 and 36 fingers | cascode gate currents now follow the unit currents, so the unit drains keep their headroom at every code |
| MPDUMP | 96 fingers | with MLEVEL's 32, the 128 fingers of standing current the dump had. The dump now tracks ctl at every code, since its current scales with the control current |

## Loop through the mirror

The pump sets part of ctl, which sets the pump's own current. The loop gain is the share times the number of units on, under 0.11 with all five UP units on, so the loop is stable and only scales a held unit's current by 1/(1 - share). pbias must not follow a single 400 ps pulse, or the pump current would change within the pulse. The 0.5u/2u gates on pbias (about 480 fingers) against the diode's 1/gm put its pole near 10 MHz. In the scratch run below (74-finger diode, before the cascode was added, tt, coarse 66, fine 20, ring held) the pbias pole was at 10.6 MHz and nbias at 9.9 MHz. A single 400 ps UP pulse moved pbias by 0.28 mV, 18 % of the 1.57 mV that a unit held on gives, which changes the unit's current by about 0.4 %.

## Results

All figures are from the schematic with scratch decks under build/cp-mirror (share_old.sp, share_new.sp, dc_old.sp and dc_new.sp, written by build/cp-mirror/make_decks.py, configuration build/cp-mirror/share.toml, not committed). The current share is the current of one unit held on over the DAC's current into ctl, with the ring held. The frequency share is the ring's fractional frequency step with that unit held on, as pump_up_pct and pump_dn_pct of the ringcodes bench define it. Both are ratios, so the bias cell, which was changing during this work, affects them only through the operating point. The runs before the change had tatrec_bias.sp with checksum 12251c048967543150cd8334a6d2fdb2. The dc runs of the mirrored pump also had that bias, and the ring bench after the change had e7b562c69ab96ecfb93f88e4bb67853e.

### Current share, UP unit held

From `signoff sim build/cp-mirror/share.toml dc_new --corner tt,ss_cold,ff_hot` (run folder build/cp-mirror/dc-new2), with a 74-finger diode. The 71-finger diode of the final cell scales every figure by 74/71, so the spread is the same.

| Corner | coarse 16 | coarse 64 | coarse 112 |
|---|---|---|---|
| tt | 2.029 % | 2.025 % | 2.024 % |
| ss_cold | 1.995 % | 1.994 % | 1.991 % |
| ff_hot | 2.048 % | 2.039 % | 2.033 % |

The UP share spans 1.991 to 2.048 %, 2.8 % from end to end over the three codes and the two crossed corners and tt. The present pump's share is 38 DAC units over (768 + 16 c + 32) units at every corner, since both come from vbp, which is 3.60, 2.05 and 1.47 % at coarse 16, 64 and 112, a spread of 2.45 to 1. At tt the scratch deck measured 3.53 % and 2.06 % at coarse 16 and 64 (build/cp-mirror/before-share).

The DN share over the same points is 1.70 to 1.99 % (ss_cold 1.70 to 1.76 %, tt 1.85 to 1.89 %, ff_hot 1.95 to 1.99 %). The DN unit is copied through MPN and the nbias diode, and at ss_cold its ratio to the UP unit falls from 0.95 to about 0.88. The DN share still varies by 16 % from end to end, so the DN side misses the 10 % aim. The present pump has the same DN copy from its vbn diode.

### Frequency share

| Pump | Run | tt coarse 16 | tt coarse 64 | tt lock code (66, 20) |
|---|---|---|---|---|
| present, UP | build/cp-mirror/before-share, old-lock | 2.88 % | 1.57 % | 1.55 % |
| present, DN | build/cp-mirror/before-share | 2.74 % | 1.50 % | |
| mirrored, UP, 74-finger diode without cascode | build/cp-mirror/tune1 | | | 1.74 % |

The frequency share is about 0.76 to 0.82 times the current share at tt, so the ring's gain from current to frequency adds its own spread to the pump's.

### Ring bench

| Run | Bias | fmid_mhz | clocking_mw | fmin_mhz | fmax_mhz |
|---|---|---|---|---|---|
| before, build/cp-mirror/before-ring | 12251c04 | 488.53 | 2.136 | 245.4 | 677.3 |
| after, build/cp-mirror/after-ring | e7b562c6 | 521.20 | 2.323 | 263.3 | 717.0 |

The bias cell changed between the two runs, which raised the ring's current and frequency, so the two clocking powers are not a comparison of the pumps. Counted in mirror fingers the mirrored pump draws 497 standing units against 390 before (the replica, the nbias feed and the level branch), about 21 uA or 26 uW more at the tt lock code, 1.2 % of the clocking power.

## Failed attempt: replica without a cascode

The first cell had the replica's drain straight on pbias. Its drain then sat at 0.74 V at tt against 0.50 V on ctl, and the short device's drain conductance made the replica carry 8.7 % more than a diode finger. The excess fell as the code rose (ctl goes up, pbias comes down), so the UP share fell from 2.25 % to 2.05 % over coarse 16 to 112 at tt and from 2.09 % to 1.94 % at ss_cold, and the whole span was 1.94 to 2.26 %, 16 % from end to end (build/cp-mirror/dc-new1). The cascode on the replica, with its gate one gate voltage above the dump, holds the drain near ctl and took the span to 2.8 %. At ss_cold and 1.14 V pbias is close to ctl, so the cascode falls into triode there, which does no harm because the drain voltages already match.

## Open

- The frequency shares of the final cell at coarse 16, 64 and 112 at tt, ss_cold and ff_hot were still running when this note was written (build/cp-mirror/after-share-a and after-share-b). They run with the new bias cell, and at tt, coarse 64, the operating point failed gmin and source stepping and its transient start settled with no DAC current (ictl 0), so that run gives no figure. The ring bench at tt with the same bias started normally.
- The DN share varies by 16 % over the corners (see above).
- spice/dac_sweep.sp still connects vbp and vbn to the pump and must drop them.
