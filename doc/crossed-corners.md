# Crossed corners

The locked corners of signoff/tatrec.limits.toml pair process, supply, temperature and passives so that their
effects partly cancel (ss is slow, hot, low supply and wcs passives; ff is fast, cold, high supply and bcs passives).
The specification's ranges allow the other pairings, so the lane is also held at six crossings, defined in
benches/crossed.toml. Two of them, ss_cold and ff_hot, are locked corners of signoff/tatrec_pvt.limits.toml, whose
ring and detector rows CI judges through signoff/tatrec_pvt.toml.

| Crossing | Process | Supply (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ss_cold | ss | 1.14 | -20 | wcs |
| ff_hot | ff | 1.14 | 110 | bcs |
| tt_wcs | tt | 1.2 | 27 | wcs |
| tt_bcs | tt | 1.2 | 27 | bcs |
| ss_bcs | ss | 1.14 | 110 | bcs |
| ff_wcs | ff | 1.26 | -20 | wcs |

## The lane at ss_cold and ff_hot

`make lane-pvt` runs the lane bench at the two locked crossings (doc/runs/lane_pvt.txt, extracted slice, schematic
blocks): block runs, the model fit, the controller's RTL in Icarus locking the model from reset, and then the whole
transistor lane through the channel with a PRBS7 at the codes that the controller found. The run was made on the
present netlists, before the model bench's pump windows were lengthened (doc/notes/model-pump-window.md).

| Figure | ss_cold | ff_hot | From |
|---|---|---|---|
| lock time from reset (us, row at most 20) | 9.67 | 9.47 | model and RTL |
| codes found (coarse, fine) | 91, 36 | 37, 39 | model and RTL |
| jitter tolerance, 1 MHz SJ with 300 ppm (UIpp) | 4 | at least 8 | model and RTL |
| loaded ring at those codes against 500 MHz (%) | -0.022 | -0.022 | schematic |
| PRBS7 bit errors (bits compared) | 0 (140) | 0 (150) | extracted slice, schematic blocks |
| eye height at CTLE output (mVppd) | 262 | 178 | extracted slice, schematic blocks |
| energy per bit (pJ/bit) | 3.04 | 3.90 | extracted slice, schematic blocks |
| phase step per vote at 20 mV, UP / DN (ps, plan 4 to 8) | 4.12 / 3.68 | 6.42 / 6.25 | model fit |
| word clock wander (ps pp) | 47.0 | 43.6 | extracted slice, schematic blocks |

## Blocks at the six crossings

Runs of `make crossed` with the extracted slice (records doc/runs/crossed_BENCH.txt, whose first lines name the
commit and the changes on it that each run simulated).

| Bench | ss_cold | ff_hot | tt_wcs | tt_bcs | ss_bcs | ff_wcs | Record |
|---|---|---|---|---|---|---|---|
| DAC reference (uA) | 19.86 | 23.90 | 20.09 | 24.52 | 22.62 | 20.84 | crossed_bias.txt |
| ring at lowest code (MHz, row at most 450, plan 433) | 215.8 | 307.2 | 244.4 | 288.5 | 266.4 | 250.6 | crossed_ring.txt |
| ring at mid-code (MHz, plan 395 to 625) | 427.3 | 609.8 | 486.8 | 565.9 | 499.4 | 517.9 | crossed_ring.txt |
| ring at highest code (MHz, row at least 550, plan 572) | 586.6 | 820.4 | 675.2 | 769.6 | 646.3 | 737.8 | crossed_ring.txt |
| coarse step near 500 MHz (%, plan at most 1) | 0.49 | 0.89 | 0.61 | 0.80 | 0.50 | 0.77 | crossed_ring.txt |
| detector glitches / both UP and DN / false votes | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | crossed_detector.txt |
| edge clock to UP/DN, +-20 mV held at the samplers (ps, row 800, plan 700) | 826.8 | 573.2 | 606.8 | 606.8 | 795.1 | 491.5 | crossed_detector.txt |
| UP/DN pulse at 20 mV (ps) | 229 | 400 | 384 | 384 | 271 | 446 | crossed_detector.txt |
| worst phase step of a running code change (ps, plan at most 40) | 41.3 | 37.3 | 30.9 | 32.3 | 45.8 | 26.2 | crossed_ringstep.txt |

The detector rows above come from the detector deck as it was then, clocked at 50 % duty, which did not show the
repeated votes of doc/notes/slice-stale-vote.md. The present deck clocks the slices through the lane's phase
buffers. On the present slice it gives no glitch at ss_cold and ff_hot and 776.1 and 577.4 ps from the edge clock to
UP or DN with +-20 mV held at the samplers (signoff sim of 2c467bf), and it was not run at the other four crossings.

The code-step bench's first run at the crossings shared the machine with a CI run at low priority and three
crossings passed its 30-minute time-out, so the time-out in benches/crossed.toml is now 45 minutes, as in
signoff/tatrec.toml, and the record is of the second run.

The coarse step near 500 MHz is read from a power law in DAC units through the ring's mid-code and the end code on
the side of 500 MHz (spice/ring.sp), so it is an estimate at the code where each crossing locks.

The CTLE, CTLE offset and retimer benches were not run again. Their figures in doc/runs/crossed.txt are from the
same CTLE and retimer netlists; the bias cell has changed since, but its CTLE tail branch (an rppd into one tail
unit) is the same circuit.

## What still misses

- **Edge clock to UP/DN at ss_cold**: 826.8 ps against 800 in the record above. A near-zero sample at the edge
  sampler leaves the balance point late (doc/notes/slice-cold-delay.md). With the edge sampler's keepers and the data
  sampler's doubled cross pairs the PVT configuration now gives 772.8 ps there and 563.2 ps at ff_hot on the
  extracted slice (CI run of 0a6741e) (doc/notes/slice-regeneration-keepers.md); the crossings of the record were not run again. The plan's
  700 ps is missed at ss_cold and ss_bcs as at the locked ss.
- **Code step at ss_cold and ss_bcs**: 41.3 and 45.8 ps against the plan's 40, as at the locked ss (45.9 ps), at
  the 15/16 segment boundary (doc/notes/clocking-code-step-boundaries.md). Listed with
  tatrec:spec:ring_code_step.
- **Sampler offset at ff_hot**: 8.78 mV sigma on the schematic slice against the row's 8 mV, and 10.33 mV on the
  extracted slice with the edge sampler's keepers. With the data sampler's cross pairs doubled it is 5.83 mV over
  30 samples at ff_hot alone (doc/runs/crossed_sampler.txt, doc/notes/slice-data-offset-ff-hot.md), so it no
  longer misses; the other crossings were not run on this slice.

## What was mended

- **Ring coverage**: the DAC reference is a bandgap over rppd (doc/notes/afe-bias-bandgap.md). It had been a
  constant-gm core that spread from 13.7 to 30.9 uA over the crossings, so that the highest code reached only
  451 MHz at ss_cold and the reset code ran the ring at 735 MHz at ff_hot.
- **Controller at a fast reset code**: the presence and spacing tests accept the training pattern with the ring
  from 0.6 to 1.6 times 500 MHz (doc/notes/controller-ring-range.md), and the flow is timed at a 900 MHz ring.
- **Pump share**: the pump is mirrored from the ring's control current (doc/notes/clocking-pump-mirror.md).
- **Detector hold run at ss_cold**: the held edge sampler's ports stay high there, and the post script now judges a
  hold run by the difference of the held ports (doc/notes/slice-cold-hold.md).
