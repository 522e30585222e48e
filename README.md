# TATREC

TATREC is the receive lane of a 2.5 Gb/s NRZ intra-panel link, as hard IP in IHP SG13G2 1.2 V CMOS for a display
source-driver chip. The clock is embedded in the data and recovered by a multiphase CDR around a glitch-free bang-bang
phase detector: StrongARM samplers feed dynamic XOR latches directly, clocked by NAND data-valid and edge-valid
signals, so the detector answers in 1 UI with no retiming stage. A five-stage ring at 500 MHz gives ten phases
200 ps apart, and the detector's UP and DN pulses go straight into the ring current through a charge pump.

```
 rxp/rxn   +------+   +--------+   +--------+        +-------------------+  data[9:0]  +-------+
 --pads--->| term |-->| ctle 1 |-->| ctle 2 |--+---->| 5 x detector slice|------------>|       |
 channel   +------+   +--------+   +--------+  |     | D+E sampler, NAND |  edge[9:0]  |retimer|==> 10+10 bits
                          ^  boost[1:0] ^       |     | valid, XOR latches|------------>|       |    at 250 MHz
 bias ------------------- +-------------+       |     +-------------------+             +-------+
                                                 |        | UP[4:0] DN[4:0]  ^ ph[9:0]      ^ clk_word
                                                 |        v                   |              |
                       coarse[6:0] fine[5:0] ---> idac --> ring control <-- charge pump      |
                                                           5-stage ring --> clkbuf x10 --> div2
```

Every block of the data path is transistors on the kit's devices: a 100 ohm rppd termination, two source-degenerated
CTLE stages with a 2-bit boost, five detector slices (a data and an edge StrongARM each, with the valid gating and the
dynamic XOR latches), a charge pump straight into the ring's control node, a 7-bit coarse and 6-bit fine current DAC,
the five-stage current-starved ring, ten phase buffers, the word-clock divider and the retimer. Leaf cells are xschem
schematics written by the generators in xschem/generate/, and the levels above them are hand-written SPICE in spice/.

The controller, the model, the slice layout and the datasheet are not built yet (see signoff/pending). Until the
controller and the model exist, the lane bench picks the ring codes for 500 MHz itself, from a sweep of the loaded
transistor ring at the corner it runs, and holds them fixed while the proportional path tracks the phase.

## Results

All figures below come from the schematic (xschem netlists with the kit's models, estimated wire loads, no
extraction) in ngspice. Lane, detector, sampler and ring rows are from `signoff run signoff/tatrec.toml`, run by
`.ci/run` on a clean clone of commit 27c5880 on this machine, at the locked corners (tt 1.2 V 27 C, ss 1.14 V 110 C, ff 1.26 V -20 C). No figure comes from a model yet.

| Row (specification) | Limit | tt | ss | ff |
|---|---|---|---|---|
| PRBS7 bit errors through channel (bits compared) | 0 | 0 (590) | 0 (560) | 0 (600) |
| Eye height at CTLE output (mVppd) | at least 60 | 269 | 371 | 240 |
| Energy per bit, termination to retimer (pJ/bit) | at most 12, stretch 7 | 3.14 | 2.99 | 3.53 |
| UP or DN pulses outside a valid window | 0 | 0 | 0 | 0 |
| Unit intervals with both UP and DN | 0 | 0 | 0 | 0 |
| Edge clock to UP or DN at 20 mV (ps) | at most 800 | 599 | 791 | 491 |
| Sampler offset sigma, 30 mismatch samples (mV) | at most 8 | 5.25 | | |
| Ring at lowest code (MHz) | at most 450 | 246 | 264 | 253 |
| Ring at highest code (MHz) | at least 550 | 686 | 645 | 754 |
| Lock time, model (us) | at most 20 | not built | | |
| Model against transistors, CTLE eye (%) | at most 20 | not built | | |

Energy is judged at tt only; the ss and ff values are printed by the same bench. Other figures of the same runs:

| Figure | tt | ss | ff |
|---|---|---|---|
| loaded ring at the chosen code, error from 500 MHz (%) | -0.003 | +0.016 | -0.007 |
| chosen code (coarse, fine) | 66, 28 | 65, 34 | 57, 25 |
| ring at mid-code 64, 32 (MHz) | 494 | 497 | 528 |
| one coarse step at mid-code (%) | 0.67 | 0.56 | 0.73 |
| recentring step, coarse +1 and fine -16, at coarse 32, 64, 96 (%) | 0.011, 0.006, 0.006 | 0.013, 0.008, 0.006 | 0.006, 0.010, 0.005 |
| worst phase spacing error (ps) | 5.7 | 7.7 | 4.2 |
| phase step of one 400 ps UP / DN pulse (ps) | 4.8 / 5.3 | 3.9 / 4.9 | 5.2 / 5.5 |
| UP/DN pulse width at 20 mV / full swing (ps) | 322 / 369 | 170 / 275 | 399 / 430 |
| slice power (uW) | 369 | 327 | 420 |
| clock generator power at mid-code (mW) | 1.41 | 1.33 | 1.65 |

The other figures come from the block benches (spice/ring.sp, spice/detector.sp) of the same run. The channel model
loses 14.0 dB at 1.25 GHz (doc/plots/channel_loss.png, ngspice ac of the generated channel). The eye at the CTLE output
at tt is doc/plots/ctle_eye_tt.png, drawn by benches/plot_eye.py from a tt lane run of the same netlists (a
`signoff run` on this tree that gave the same figures).

## Lane bench

The lane bench (benches/lane.py) runs at each corner on the schematic netlists that signoff hands it, and checks first
that every leaf cell is there and that cells and upper levels hold nothing but kit devices, instances and wire
estimates.

- It measures the loaded ring (the whole lane, idle, with the charge pump off) at coarse codes 32, 64 and 96, then
  brackets 500 MHz with pairs of codes, each from its own operating point, and prints the chosen code's error as
  ring_error_pct.
- It then runs the whole lane behind the channel model and the bench driver (600 mVppd into 100 ohm from 100 ohm,
  60 ps edges, 0.8 V common mode) for five PRBS7 periods (635 bits) at boost 3 with the proportional path on.
- Bits are compared from the first 4 ns word after which the UP and DN counts stay balanced (every window of eight
  words has no more than half its votes plus two in excess), searching the latency. An alignment that does not stand
  clear of the others counts every bit as an error.
- ctle_eye_mv is the inner eye height of the CTLE output over the compared bits, on the transmitter's UI grid, at the
  best of 40 phases and the best whole-UI delay.
- energy_pj_bit is the energy drawn from the lane's supply over the compared bits, from termination to retimer with
  the phase buffers included, divided by the bits compared.

ngspice's devices are silent in transient, so these runs prove no error rate: they show the lane's bits over the
count printed.

## Tools

The project needs `signoff`, the sign-off command of this machine (`signoff help`), besides ngspice, xschem, make
and Python 3. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in signoff/pending the
verdict is SIGNOFF OPEN.

## Use

Run the lane at the typical corner:

    make lane

Run the tests (pytest, then `signoff run` on every configuration in signoff/, then the open list):

    make check

`.ci/run` installs what these use and runs `make check`.

## Layout

| Folder | Contents |
|---|---|
| xschem/ | leaf cells |
| spice/ | upper levels, channel model and its generator, bench decks |
| benches/ | lane bench, stimulus, measurement code, plots |
| tests/ | pytest tests, test cases, planted faults |
| signoff/ | configuration, locked limits copy, open list |
| doc/ | design review, design notes, plots |
