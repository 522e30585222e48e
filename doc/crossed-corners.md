# Crossed corners

The locked corners pair process, supply, temperature and passives so that their effects partly cancel (ss is slow,
hot, low supply and wcs passives; ff is fast, cold, high supply and bcs passives). The specification's ranges allow
other pairings, so each block's shortest bench was run once, outside CI, at six crossings defined in
benches/crossed.toml. All figures are from the schematic.

| Crossing | Process | Supply (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ss_cold | ss | 1.14 | -20 | wcs |
| ff_hot | ff | 1.14 | 110 | bcs |
| tt_wcs | tt | 1.2 | 27 | wcs |
| tt_bcs | tt | 1.2 | 27 | bcs |
| ss_bcs | ss | 1.14 | 110 | bcs |
| ff_wcs | ff | 1.26 | -20 | wcs |

## Results

| Bench | ss_cold | ff_hot | tt_wcs | tt_bcs | ss_bcs | ff_wcs | Record |
|---|---|---|---|---|---|---|---|
| CTLE peaking at 1.25 GHz, boost 3 (dB, plan at least 12) | 15.5 | 13.2 | 15.4 | 13.8 | 13.2 | 15.8 | crossed.txt |
| CTLE output common mode (V) | 0.836 | 0.761 | 0.831 | 0.838 | 0.810 | 0.847 | crossed.txt |
| CTLE output offset sigma, 30 samples (mV, row at most 4) | 2.60 | 2.16 | 2.58 | 2.45 | 2.09 | 2.93 | crossed.txt |
| retimer errors / setup / hold (ps) | 0 / 674 / 557 | 0 / 712 / 539 | 0 / 705 / 544 | 0 / 705 / 544 | 0 / 672 / 558 | 0 / 728 / 533 | crossed.txt |
| detector glitches / both UP and DN | 0 / 0 (a) | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | crossed_detector.txt |
| edge clock to UP/DN at 20 mV (ps, row 800, plan 700) | 692 (a) | 508 | 536 | 536 | 683 | 442 | crossed_detector.txt |
| UP/DN pulse at 20 mV (ps) | 267 (a) | 402 | 384 | 384 | 282 | 447 | crossed_detector.txt |
| sampler offset sigma, 30 samples (mV, row at most 8) | 5.11 | 8.78 | 5.70 | 5.70 | 6.48 | 6.94 (b) | (c) |
| ring at mid-code (MHz) | 319 | 735 | 442 | 545 | 572 | 417 | crossed_ring.txt |
| ring at lowest code (MHz, row at most 450) | 158 | 385 | 220 | 277 | 316 | 199 | crossed_ring.txt |
| ring at highest code (MHz, row at least 550) | 451 | 948 | 620 | 745 | 714 | 603 | crossed_ring.txt |
| worst phase step of a running code change (ps, at most 40) | 14.1 | 3.8 | 9.7 | 8.6 | 17.7 | 6.7 | crossed_ringstep.txt |

(a) The detector bench's post script refused the ss_cold run, so signoff printed no figure there: in the hold run
of the edge sampler, its two ports stayed below half supply together for only 226 to 276 ps of each cycle, under
the 300 ps that the script needs to accept a sampler as held. The figures in the table were read from the same run's
main waveforms with the script's measure function (a scratch call, schematic).
(b) 10 of the 30 samples: the run was stopped there to free the machine.
(c) Read from the per-sample logs of `make crossed CROSSED_BENCHES="detector sampler ctle ctle_offset retimer"`,
which was stopped during ff_wcs, so it wrote no record; the sigma is that of the samples, as signoff computes it.

The CTLE, CTLE offset and retimer lines are from the record crossed.txt, whose netlists of the front end, retimer
and divider equal the present ones (same checksums); its detector, sampler and clock figures are from older slice
and clock netlists and are superseded by the lines above and by Clock generator crossings below.

## What failed

- **Sampler offset at ff_hot**: 8.78 mV sigma over 30 samples against the row's 8 mV. ff_hot is the fast process at
  the low supply and 110 C. The cause is not analysed yet. The case is listed as crossed_sampler_offset.
- **Detector hold run at ss_cold**: the post script cannot accept the held edge sampler (note (a)), so the
  detector's rows give no figure there. The main-run figures meet every row, and the edge clock to UP/DN at 20 mV
  (692 ps) keeps the plan's 700 ps. The bench's acceptance of a held sampler at the cold crossing is listed as
  crossed_detector_hold.
- **Ring at ss_cold**: the highest code reaches only 451 MHz, so the ring cannot run at 500 MHz and the lane cannot
  train there, and ring_high (550 MHz) is missed. The DAC reference of the bias cell spreads from 13.7 to 30.9 uA
  over the crossings, against 20.0 to 22.2 uA over the locked corners, and the ring's frequency follows it (doc/notes,
  "DAC reference at the crossed corners" and "Ring benches at the crossed corners"). At ff_hot mid-code runs at
  735 MHz, which the coarse search still covers (the lowest code is 385 MHz). Listed as crossed_dac_reference.
- The code-step row held at every crossing (17.7 ps at most) on the first code-step bench, which stepped across
  the 47/48 and 63/64 boundaries only. The bench now steps across all seven, and misses the row at ss at the
  15/16 boundary, so the crossed record must be made again (doc/notes, "Code steps at the coarse segment
  boundaries").

Nothing was mended at the crossings in this round, apart from the CTLE tail reference (doc/notes, "CTLE common mode
at the crossed corners"), which now comes from an rppd so that the two stages keep their headroom at ff_hot and
ss_bcs, and the ring decks' operating point (rshunt), which was a bench fault.
