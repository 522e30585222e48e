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
schematics drawn and kept by hand (doc/notes/schematics.md), and the levels above them are hand-written SPICE in spice/.

The controller (rtl/, SystemVerilog) trains the lane: it searches the coarse code on the training pattern by
counting data samples between the pattern's rising edges, then runs an integral path on the fine code beside the
charge pump's proportional path, and watches for lock loss (doc/controller.md). The Python model (model/) fits the
channel and CTLE pulse response, the ring's tuning, the pump and the detector from block simulations of the
transistor lane at each corner (doc/model.md). The controller is trained on that model, and the transistor lane
runs at the codes that it found. The detector slice is drawn in Magic Tcl (layout/tatrec_slice.tcl), and every
bench that holds a slice simulates its extracted netlist. The controller goes through the kit's stock OpenROAD flow
(flow/), and doc/datasheet.md is the lane's datasheet.

## Results

The figures below come from `signoff run signoff/tatrec.toml` as `.ci/run` ran it on a clean clone of commit 3d73314
on this machine with an empty HOME, at the locked corners (tt 1.2 V 27 C, ss 1.14 V 110 C, ff 1.26 V -20 C), unless
a line names another run. Transistor figures are from ngspice with the kit's models, on the detector slice extracted
from its layout (signoff's Magic extraction, capacitance only) and on the schematics of every other block (xschem
netlists with estimated wire loads). Model figures are from the Python model fitted to that corner's block runs,
with the controller's RTL running around it in Icarus.

| Row (specification) | Limit | tt | ss | ff | From |
|---|---|---|---|---|---|
| PRBS7 bit errors through channel (bits compared) | 0 | 0 (140) | 0 (140) | 0 (140) | extracted slice, schematic blocks |
| Eye height at CTLE output (mVppd) | at least 60 | 227 | 225 | 219 | extracted slice, schematic blocks |
| Energy per bit, termination to retimer (pJ/bit) | at most 12, stretch 7 | 3.98 | 3.34 | 4.83 | extracted slice, schematic blocks |
| UP or DN pulses outside a valid window | 0 | 0 | 0 | 0 | extracted slice |
| Unit intervals with both UP and DN | 0 | 0 | 0 | 0 | extracted slice |
| Edge clock to UP or DN, +-20 mV held at the samplers (ps) | at most 800 | 612 | 791 | 501 | extracted slice |
| Sampler offset sigma, 30 mismatch samples (mV) | at most 8 | 4.84 | | | extracted slice |
| Sampler offset after the trim search, sigma of 30 samples (mV, plan) | at most 1 | 0.843 | | | extracted slice |
| Offset trim step / range either way, worse sampler (mV, plan) | at most 2.5 / at least 40 | 1.5 / 64.9 | 1.25 / 57.9 | 1.75 / 70.1 | extracted slice |
| Ring at lowest code (MHz) | at most 450 | 265 | 231 | 299 | schematic |
| Ring at highest code (MHz) | at least 550 | 720 | 587 | 857 | schematic |
| Lock time from reset on the training pattern (us) | at most 20 | 9.60 | 9.79 | 9.26 | model and RTL |
| Jitter tolerance, 1 MHz SJ with 300 ppm (UIpp) | at least 0.3 | 6 | 4 | at least 8 (no failure up to the search's top) | model and RTL |
| Model against transistors, CTLE eye (%) | at most 20 | 6.41 | 3.66 | 8.62 | model and extracted lane |
| Logic bench failures / cases / unknown outputs after reset | 0 / at least 8 / 0 | 0 / 32 / 0 | | | RTL in Icarus |
| Controller flow: routing violations | 0 | 0 | | | stock OpenROAD flow, routed |
| Controller flow: setup / hold slack at the slow corner, 5 % derate (ns) | at least 0 / 0 | 0.014 / 0.274 | | | stock OpenROAD flow, routed |
| Controller flow: setup / hold slack at the fast corner, 5 % derate (ns) | at least 0 / 0 | 1.134 / 0.106 | | | stock OpenROAD flow, routed |

Energy is judged at tt only;
the ss and ff values are printed by the same bench. The jitter tolerance assumes 2 ps rms of random jitter on every
transmitter edge, no sampler noise and the fitted sampler offsets, and its search stops at 8 UIpp, so the ff figure
(jtol_failure_found = 0) is a floor. The flow rows are
the routed controller timed with each corner alone (flow/run_flow.py, doc/notes/flow-timing.md).

The same run judged the crossed corners ss_cold (ss, 1.14 V, -20 C, wcs) and ff_hot (ff, 1.14 V, 110 C, bcs) by
signoff/tatrec_pvt.toml: the ring reaches 215.7 and 306.9 MHz at its lowest code and 586.6 and 820.1 MHz at its
highest (schematic), and the offset trim's step is at most 2.0 mV and its range at least 45.6 mV either way at those
two corners (extracted slice). The detector gives no glitch and no unit interval with both UP and
DN there, and the edge clock to UP or DN with +-20 mV held at the samplers is 577.4 ps at ff_hot and 776.1 ps at
ss_cold against 800 (extracted slice). The lane and the other crossings are in
doc/crossed-corners.md.

Rows of the plan that the configuration adds:

| Row (plan) | Limit | tt | ss | ff |
|---|---|---|---|---|
| worst phase step of a running code change, every coarse boundary both ways (ps) | at most 40 | 32.7 | 45.9 (missed, listed) | 25.3 |
| loaded ring error at the handed codes, share of the hold range | at most 0.333 | 0.017 | 0.030 | 0.075 |
| edge clock to UP or DN, +-20 mV held at the samplers, the plan's budget before extraction (ps) | at most 700 | 612 | 791 (missed, listed) | 501 |
| CTLE output offset sigma, 30 samples (mV) | at most 4 | 2.44 | | |

Other figures of the same run:

| Figure | tt | ss | ff |
|---|---|---|---|
| codes the controller found on the model (coarse, fine) | 57, 36 | 87, 35 | 39, 30 |
| loaded ring at those codes, error from 500 MHz (%) | +0.014 | +0.017 | -0.076 |
| first compared word (phase held), latency (bits) | 4, 23 | 4, 23 | 4, 23 |
| model eye on the lane's bits (mVppd) | 241.5 | 233.7 | 237.6 |
| word clock wander over the compared words (ps pp, extracted slice) | 48.3 | 39.1 | 54.1 |
| bang-bang limit cycle, model (ps pp) | 37.0 | 21.2 | 45.8 |
| phase step per UP / DN pulse fitted to the word clock (ps, extracted slice) | 8.9 / 8.8 | 6.6 / 7.5 | 9.0 / 9.2 |
| phase step per UP / DN vote at full swing, model (ps) | 6.89 / 6.57 | 4.68 / 4.66 | 8.14 / 7.75 |
| ring at mid-code 64, 32 (MHz) | 523 | 442 | 610 |
| worst phase spacing error at mid-code (ps, phases loaded by capacitors) | 1.1 | 1.4 | 2.1 |
| clock generator power at mid-code (mW) | 2.34 | 1.81 | 3.00 |
| UP/DN pulse width at 20 mV / 200 mV (ps, extracted slice) | 546 / 595 | 491 / 499 | 558 / 592 |
| slice power (uW, extracted slice) | 564 | 504 | 637 |

Recorded lane runs (`make` targets, records in doc/runs/; the first two on the schematic slice, before it was drawn):

| Target | Runs | Result |
|---|---|---|
| `make lane-common-mode` | tt, ss and ff at 0.7 and 0.9 V input common mode | no error over 150 bits in each, CTLE eye 235 to 243 mV, model within 3.1 % |
| `make lane-code-offset` | tt with the coarse code one LSB above the handed code | no error over 150 bits, ring 0.86 of the hold range fast (row lane_code_residual missed, listed) |
| `make margin-scan` | tt, extracted slice, open loop with the data delayed in 25 ps steps across one UI, at least 140 bits a phase | votes balance at +5 ps, error-free from -150 to +150 ps (13 of 16 phases), margins 180 ps early and 170 ps late; the lane's own ring at the handed codes ran 0.106 % fast, so the scan trims the fine code first (the lane deck's shunt to ground, since changed, doc/notes/lane-ring-in-deck.md) |
| `make lane-mismatch-ss` | ss, extracted slice, without mismatch and with fixed-seed mismatch samples 1 and 2 | no error over 140 bits in all three; the lane deck's own ring was 3.35 % slow and 6.03 % fast at the codes handed on the samples' block decks, and the trim left -0.042 % and +0.079 % (0.07 and 0.15 of the hold range) |
| `make lane-start-phase-ss` | ss, extracted slice, ring released 200 ps (half a UI) late, 254 bits sent | pulled in 190 ps within 50 bits of the data's arrival against the model's 127, then no error over 200 bits |
| `make lane-ring-in-deck` | tt, extracted slice, the lane deck's own ring timed at the handed codes before the PRBS7 | -0.0073 % against the block deck's -0.0094 %, no error over 140 bits |
| `make block-power` | ctle, detector, ring and retimer benches at tt | 4.52, 2.39 (five slices), 2.14 and 0.23 mW, 3.71 pJ/bit together against the lane's 3.72 |
| `make lane-pvt` | ss_cold and ff_hot (the crossed corners of signoff/tatrec_pvt.toml), extracted slice | model locked in 9.67 and 9.47 us at (91, 36) and (37, 39); no error over 140 and 150 bits, CTLE eye 262 and 178 mV, 3.04 and 3.90 pJ/bit |

Every run in the table was made before the slice's vote-node reset, and every one but the last before the DAC
reference, the pump and the edge sampler changed for the crossed corners. None was repeated since.

The model's own figures (cursors, budgets, hold range, limit cycle) are in doc/model.md, and the recorded runs of
the make targets are in doc/runs/. The channel model loses 14.0 dB at 1.25 GHz (doc/plots/channel_loss.png, ngspice
ac of the generated channel). doc/plots/training_tt.png is the training trace of the tt run of `make fits`,
doc/plots/ctle_eye_tt.png and ctle_eye_ss.png the CTLE output eyes of the tt and ss lane benches of the run above,
drawn by benches/plot_eye.py, and doc/plots/margin_scan_tt.png the sampling-phase scan of `make margin-scan`.
doc/plots/ctle_schematic.png is the CTLE stage's sheet as xschem exports it (`make schematic-plot`).

## Model, lane and logic benches

One script, benches/lane.py, is the model bench and the lane bench. Both run at each corner on the netlists that
signoff hands them (the slice's extraction, the other cells' schematics), and check first that every leaf cell is
there and that cells and upper levels hold nothing but kit devices, instances and wire estimates or extracted
capacitors.

- As the model bench it measures the blocks at its corner: the CTLE's step response behind the channel with the
  slices clocked (sampler kickback taken out), the ring at coarse 32, 64 and 96 and at the code nearest
  500 MHz with one pump unit held up and down (its phases loaded by 44 fF each, the slices' and retimer's clock
  inputs, doc/notes/model-ring-phase-load.md), the DAC's current at every coarse code (fine 32) and every fine code (coarse 64), and the detector's
  UP/DN pulse width against input amplitude. It fits the model, runs the controller's RTL in Icarus through cocotb
  around the loop model from reset on the training pattern, holds 2000 words of PRBS7, and prints lock_time_us, the
  codes (the most common pair over the last 1000 words) and jtol_uipp (1 MHz sinusoidal jitter with the transmitter
  300 ppm fast and 2 ps rms random jitter, no sampler noise). jtol_failure_found is 0 when no amplitude up to the
  search's top of 8 UIpp failed, and jtol_uipp is then a floor.
- As the lane bench it goes on with those codes. It simulates the ring at them, loaded by the five slices and the
  retimer, and prints ring_error_pct and ring_error_of_hold (the error as a share of the model's hold range), then
  runs the whole lane behind the channel model and the bench driver (600 mVppd into 100 ohm from 100 ohm, 60 ps
  edges, 0.8 V common mode) for 194 bits of PRBS7 at boost 3 with the proportional path on.
- In a mismatch sample the block decks draw another ring than the lane deck, so the ring check is left out. The
  lane deck times its own ring first, with the driver parked and the pump off, moves the codes by whole coarse and
  then fine steps until the error is within a third of the hold range (at most three probes), and runs the PRBS7
  at those codes (in_deck_handed_error_pct, in_deck_error_pct, in_deck_error_of_hold, trim_coarse_steps,
  trim_fine_steps). `--at in_deck=1` runs the probe once at a nominal corner and keeps the codes.
- Beside the model's limit_cycle_ps the bench prints the word clock's wander over the compared window
  (word_clock_wander_ps, peak to peak against the transmitter's grid), the bits it took to come within 0.1 UI of
  its settled phase (lane_pull_in_bits), and the phase step per UP and DN pulse fitted to the word clock
  (vote_step_up_ps, vote_step_dn_ps, vote_latency_ns, vote_drift_ps_per_word, doc/notes/lane-clock-wander.md).
- Bits are compared from the first word after which the loop holds its phase (every window of 16 words spans less
  than 100 ps of word-clock phase) and no earlier than 14 ns after the data starts, searching the latency. An
  alignment that does not stand clear of the others counts every bit as an error. The ring starts near the phase
  at which the loop settles, so the comparison starts within a few words; the pull-in from any phase is the model's.
- ctle_eye_mv is the inner eye height of the CTLE output over the compared bits, at the best of 40 phases and the
  best whole-UI delay. model_eye_mv is the same measure of the model's waveform on the same bits, and eye_error_pct
  compares the two.
- energy_pj_bit is the energy drawn from the lane's supply over the compared bits, from termination to retimer with
  the phase buffers included, divided by the bits compared.
- early_votes counts the UP and DN pulses of every slice that start after the slice's own data clock and before its
  neighbour's, from the third word clock edge to the end of the run. Such a pulse can only repeat the previous
  cycle's vote (doc/notes/slice-stale-vote.md).

ngspice's devices are silent in transient, so these runs prove no error rate: they show the lane's bits over the
count printed.

The logic bench, tb/logic.py, builds rtl/ in Icarus, runs the reset test (tb/reset_tb.sv, rst_n asserted with the
word clock stopped, every output checked for unknowns) and then the cocotb cases of tb/cases.py around the model on
the fits in tests/cases/, and prints failures, cases and unknown_outputs. A case that fails stays in and counts.

## Detector slice layout

layout/tatrec_slice.tcl draws one slice in Magic (`make layout` writes build/layout/tatrec_slice.gds) on the kit's
Magic technology, with no generator or router beyond the script itself. Devices stand in eight rows that follow the
signal: two rows of offset trim units, the two input pairs, the samplers' NMOS, their PMOS, the valid gates, the vote
stacks and the output gates.
Gates are contacted above each row and sources and drains below it, each terminal reaches its net's Metal3 track in
the channel by a vertical stub, and Metal4 trunks join a net's tracks. Each sampler is mirror-symmetric about its
input pair, whose fingers run AA BB BB AA BB AA AA BB on a common tail with the tail device split to both ends. The
supply tracks and the input lines run the slice's full width, so five slices abut in a row.

signoff/tatrec_slice.toml judges the drawn slice alone: DRC with the kit's deck, LVS against the schematic, the
extraction, and the row slice_delay from the detector deck at tt, ss and ff, with the layout fault
tests/faults/slice_vote_gate_crossed.patch. In the CI run of 3d73314 it printed SIGNOFF PASS, with DRC clean, LVS
matched (184 devices after parallel fingers merge) and the layout fault caught by LVS. The detector deck clocks the
slice through the lane's phase buffers, whose schematics and the divider's the configuration includes as spice
files:

| Figure (extracted slice, CI run of 3d73314) | tt | ss | ff |
|---|---|---|---|
| edge clock to UP or DN, +-20 mV held at the samplers, limit 800 (ps) | 612 | 791 | 501 |
| UP/DN pulse width at 20 mV (ps) | 546 | 491 | 558 |
| slice power (uW) | 564 | 504 | 637 |

The slice measures 36.6 by 68.1 um (2481 um2) and carries 441 fF of extracted wiring capacitance (c only). Its top
two rows hold the trim units, each sampler's mirrored about its own axis. The sampler deck on the extracted slice
runs in the lane configuration (tt, ss and ff, 30 mismatch samples at tt) and gives t_cq of 234 ps at tt and 333 ps
at ss at 20 mV (signoff sim of ca63ba7). doc/plots/slice_layout.png is drawn from the GDS by layout/plot_layout.py
(KLayout, run with $PYTHON_EXE). The notes slice-layout-offset.md, slice-layout-delay.md,
lane-extracted-operating-point.md and model-pull-in-no-lock.md in doc/notes/ record the failures met on the way.

## Controller flow

flow/ takes the controller from rtl/ through the kit's stock OpenROAD-flow-scripts flow on ihp-sg13g2 (Yosys reads
the SystemVerilog with read_slang) to a routed block of 5454 cells besides fill, without the flow's `make lvs`.
flow/run_flow.py runs it as the command bench `flow` and then times the routed design once for each Liberty corner
(slow 1.08 V 125 C, fast 1.32 V -40 C) with only that corner loaded, on the flow's SPEF with a 5 % derate. The clocks
are those of the ring at 900 MHz, the fastest that a trial code reaches at any corner: clk_word at 2.222 ns and
clk_ctrl, generated from the toggle flop of the gearbox, at 4.444 ns. The constraints, the one timing exception (hold
of the clk_word registers that clk_ctrl reads, checked one word edge later) and the failures met on the way are in
doc/notes/flow-timing.md. In the CI run of 5e43b54 the flow took 17.3 minutes on 2 threads, and in that of 32c4ac6
14.6 minutes on 8 threads niced beside the lane benches.

## Release

`signoff run signoff/tatrec.toml --release` and `signoff run signoff/tatrec_slice.toml --release` were run side by
side on the clean clone of 32c4ac6 after its `.ci/run` (record doc/runs/release.txt, 37.7 minutes). The slice's
configuration printed SIGNOFF PASS. The lane's printed SIGNOFF FAIL and exit status 1: with --release the open list
excuses nothing, and the plan's own row detector_delay_margin (794 ps at ss against 700 ps, the locked 800 ps row met)
failed the spec group, while every row of the specification, the faults and the lock passed. Beyond what signoff
judges, the open list in signoff/pending also stops a release: the detector delay and sampler offset at the crossed
corners, the plan budgets still missed, the recorded cases that miss a row, and CI time. Since that run the code-step bench covers every segment
boundary, and its row ring_code_step (45.5 ps at ss against 40) would stop a release as well. The release runs were
not repeated.

## Tools

The project needs `signoff`, the sign-off command of this machine (`signoff help`), besides ngspice, xschem, Magic,
Icarus Verilog, OpenROAD-flow-scripts at $FLOW_HOME with OpenROAD and Yosys, make and Python 3 with the packages in
requirements.txt (numpy, scipy, matplotlib, pillow, pytest, cocotb). The layout plot needs Python with the klayout
module. Only a run whose last line is SIGNOFF PASS is signed off.
While rows stand in signoff/pending the verdict is SIGNOFF OPEN.

## Use

A fresh machine with the tools above needs two commands:

```
make lane
make check
```

`make lane` runs the lane bench at tt, and `make check` runs the tests and the sign-off. Make builds what they read
first: the Python environment build/venv from requirements.txt, the xschem netlists and the slice's GDS. The venv is
made by `/usr/bin/python3 -m venv` (Debian's python3-venv) and rebuilt when requirements.txt changes. Every recipe
runs with build/venv/bin first on PATH, because signoff starts the benches as `python3`.

| Command | What it runs |
|---|---|
| `make lane`, `make model` | the lane or model bench at tt |
| `make logic` | the logic bench |
| `make check` | pytest, then `signoff run` on signoff/tatrec.toml, signoff/tatrec_slice.toml and signoff/tatrec_pvt.toml side by side, then the open list |
| `make layout`, `make layout-plot` | the slice's GDS from layout/tatrec_slice.tcl, and its plot |
| `make compare-netlists`, `make schematic-plot` | each leaf cell's netlist against the generated sheet it replaced (netgen), and the CTLE sheet's picture |
| `make fits` | the model bench at tt, ss and ff, whose fits become tests/cases/fit_CORNER.json |
| `make ctle-common-mode`, `make lane-common-mode` | the CTLE and the lane at 0.7 and 0.9 V input common mode |
| `make lane-mismatch-ss`, `make lane-code-offset` | the lane at ss with fixed-seed mismatch, and at tt with the coarse code one LSB off |
| `make lane-start-phase-ss`, `make lane-ring-in-deck` | the lane at ss with the ring started half a UI late, and at tt with its own ring timed first |
| `make crossed` | the block benches at the six crossed corners of benches/crossed.toml, with the extracted slice |
| `make lane-pvt` | the lane bench (model lock from reset, codes, PRBS7) at the crossed corners ss_cold and ff_hot |
| `make clock-corners` | the bias, ring, ring-codes and code-step benches at tt, ss and ff |
| `make flow` | the controller's flow bench |
| `make margin-scan`, `make margin-plot` | the sampling-phase scan of the transistor lane at tt, and its plot |
| `make block-power` | the block benches at tt whose powers make the datasheet's energy table |
| `make eye-plot EYE_CORNER=ss EYE_RUN=FOLDER` | the CTLE eye of a lane bench's run folder |

The recorded targets write what they printed to doc/runs/, failures too. `.ci/run` installs the system packages that
`make check` uses and runs it. On clean clones of 5e43b54 and 32c4ac6, the first runs with the controller's flow, it
took 41.7 and 41.6 minutes on this machine's 8 cores against the plan's 30, after 39.8 and 42.1 minutes on 38e6740
and 34b8314. The run of fc9387c took 51.0 minutes beside four recorded lane runs, and that of a851bd3, with the
code-step bench across every boundary, 44.5 minutes alone, and that of 074aaa1, with the crossed-corner
configuration beside the other two, 47.4 minutes while a code-step sweep at the crossings shared the machine, and
that of babb99c 45.3 minutes alone. The run of 34fec48, with the samplers' offset trim, its search in the sampler
bench and the trim bench, took 30.5 minutes and 226 CPU minutes alone, and that of 3d73314, with the detector bench
clocked through the lane's phase buffers, 32.9 minutes and 243 CPU minutes alone (doc/notes/ci-time.md, listed).

## Layout

| Folder | Contents |
|---|---|
| xschem/ | leaf cells and their sub-cells, drawn schematics and symbols kept by hand |
| spice/ | upper levels, channel model and its generator, bench decks (plain decks, kept by hand) |
| rtl/ | the controller, one module a file |
| tb/ | logic bench, its cases and the Icarus reset test |
| model/ | the lane model |
| benches/ | model and lane bench, block runs, stimulus, measurement code, plots |
| tests/ | pytest tests, test cases, planted faults |
| layout/ | the detector slice's Magic script and its plot script |
| signoff/ | configurations, locked limits copies, open list |
| mk/ | recorded make targets |
| flow/ | the controller's ORFS configuration, constraints and flow script |
| doc/ | datasheet, controller and model descriptions, design review, design notes, run records, plots |
