# TATREC receive lane datasheet

TATREC is the receive lane of a 2.5 Gb/s NRZ intra-panel link, hard IP in IHP SG13G2 1.2 V CMOS for a display
source-driver chip. The clock is embedded in the data. A five-stage ring at 500 MHz gives ten phases 200 ps apart,
so five data and five edge StrongARM samplers each take one sample a ring cycle. The samplers feed a glitch-free
bang-bang phase detector whose UP and DN pulses reach the ring current through a charge pump within 1 UI, with no
retiming stage in the loop. Frequency is found digitally on the link's training pattern, and the integral path is a
digital loop on the ring's fine current DAC. A SystemVerilog controller trains the lane, qualifies and reports lock,
and checks PRBS7.

```
 rxp/rxn   +------+   +--------+   +--------+        +-------------------+  data[9:0]  +-------+
 --pads--->| term |-->| ctle 1 |-->| ctle 2 |--+---->| 5 x detector slice|------------>|       |
 channel   +------+   +--------+   +--------+  |     | D+E sampler, valid|  edge[9:0]  |retimer|==> 10+10 bits
                          ^  boost[1:0] ^       |     | gates, XOR latches|------------>|       |    at 250 MHz
 bias ------------------- +-------------+       |     +-------------------+             +-------+
                                                 |        | UP[4:0] DN[4:0]  ^ ph[9:0]      ^ clk_word
                                                 |        v                   |              |
                       coarse[6:0] fine[5:0] ---> idac --> ring control <-- charge pump      |
                                                           5-stage ring --> clkbuf x10 --> div2
 controller (SystemVerilog): gearbox 10 to 20, coarse search, integral path, lock, PRBS7 checker, registers
```

| Block | Cells | Function |
|---|---|---|
| termination | tatrec_term | 2 x 50 ohm rppd, centre tap decoupled by cap_cmim |
| bias | tatrec_bias | bandgap DAC reference over rppd with start-up, rppd reference for the CTLE tails |
| CTLE | 2 x tatrec_ctle | NMOS pair, rppd loads, split tails, rppd and switched cap_cmim degeneration, 2-bit boost |
| detector | 5 x tatrec_slice | data and edge StrongARM, AOI22 valid gates, dynamic XOR latches, UP and DN outputs |
| clock generator | tatrec_idac, tatrec_cp, tatrec_ring, 10 x tatrec_clkbuf, tatrec_div2 | 7-bit coarse and 6-bit fine steered current DAC, charge pump into the ring's control node, five-stage current-starved ring, phase buffers, word clock divider |
| retimer | tatrec_retimer | SR latch per sampler on its own ring phase, 1:2 demultiplexer to a 10-bit word on clk_word |
| controller | rtl/ (tatrec_ctrl) | reset, gearbox, sequencer, frequency search, integral path, lock, PRBS7 checker, registers |

Every analog block is transistors on the kit's devices. Leaf cells are xschem schematics, and the levels above them
are SPICE subcircuits in spice/. One detector slice is drawn (layout/tatrec_slice.tcl, 36.6 by 68.1 um) and every
bench that holds a slice simulates its extracted netlist.

![Detector slice layout](plots/slice_layout.png)

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| supply vdd | 1.14 | 1.2 | 1.26 | V |
| junction temperature | -20 | 27 | 110 | C |
| data rate | | 2.5 | | Gb/s |
| transmitter offset from 2.5 Gb/s, held by the loop (model) | -300 | | 300 | ppm |
| input common mode (DC-coupled line) | 0.7 | 0.8 | 0.9 | V |
| transmitter swing, into 100 ohm from 100 ohm, 60 ps edges | | 600 | | mVppd |
| channel loss at 1.25 GHz (30 cm board and flex, 200 fF pad and ESD at each end) | | 14 | | dB |
| termination, differential | | 100 | | ohm |

![Channel loss](plots/channel_loss.png)

CI judges the lane at three corners, which pair slow process with a hot junction and fast with a cold one:

| Corner | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| ss | ss | 1.14 V | 110 C | wcs |
| ff | ff | 1.26 V | -20 C | bcs |

The other pairings within the same ranges are held as well: ss_cold (ss, 1.14 V, -20 C, wcs) and ff_hot (ff, 1.14 V,
110 C, bcs) are locked corners of signoff/tatrec_pvt.toml for the ring and detector rows, and four more crossings
are run by `make crossed`. The DAC reference is a bandgap over rppd, so the ring reaches 586.6 MHz or more at its
highest code and 307.2 MHz or less at its lowest at every crossing, and its reset code runs 0.85 to 1.22 times
500 MHz (schematic, doc/runs/crossed_ring.txt). The lane locked and compared its PRBS7 with no error at ss_cold and
ff_hot (doc/runs/lane_pvt.txt). The detector gives no glitch at ss_cold and ff_hot, and its edge clock to UP or DN
with +-20 mV held at the samplers is 776.1 and 577.4 ps against the 800 ps row (extracted slice, CI run of 3d73314),
and the data sampler's untrimmed offset sigma at ff_hot is 6.37 mV against 8, and 1.02 mV after the bench's trim
search (extracted slice, doc/runs/crossed_sampler.txt, 30 samples). The offset trim's step is 1.25 mV at ss_cold and
2.0 mV at ff_hot, its range 45.6 and 83.4 mV either way (extracted slice, CI run of 3d73314).

## Lane ports

| Port | Direction | Description |
|---|---|---|
| rxp, rxn | in | line, after the pads |
| vdd, vss | supply | 1.2 V +-5 % |
| coarse[6:0], fine[5:0] | in | ring current DAC codes, from the controller |
| boost[1:0] | in | CTLE degeneration capacitance, shared by both stages |
| cp_en | in | enables the proportional path |
| ring_en | in | low holds the ring in a fixed state, high releases it |
| cal_zero | in | high opens the series gates and sets both CTLE gates to the termination's centre tap, for offset calibration |
| data*i*_cap[5:0], data*i*_cap_b[5:0], edge*i*_cap[5:0], edge*i*_cap_b[5:0], *i* = 0 to 4 | in | offset trim of each sampler, sign and six bits decoded: a low line puts its bit's units on one pair drain, cap for positive codes and cap_b for negative; all high is code 0 |
| data[9:0], edge[9:0] | out | retimed data and edge samples, bit 0 first in time |
| clk_word | out | word clock, the ring divided by two (250 MHz in lock) |

## Controller ports

| Port | Direction | Description |
|---|---|---|
| clk_word | in | word clock from the lane, stops while the ring is held |
| rst_n | in | asynchronous, active low |
| data[9:0], edge[9:0] | in | retimed samples on clk_word |
| ring_en | out | rst_n, through no flop |
| coarse[6:0], fine[5:0], cp_en, boost[1:0] | out | lane controls |
| lock | out | to the timing controller, low requests training |
| clk_ctrl | out | clk_word divided by two (125 MHz in lock) |
| rx_data[19:0], rx_valid | out | received pairs of words on clk_ctrl, bit 0 first in time |
| reg_addr[5:0], reg_wdata[7:0], reg_we, reg_rdata[7:0] | in, out | register port on clk_ctrl, read data registered |

## Registers

| Address | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0x00 | STATUS | r | | [2:0] state, [3] lock, [4] cp_en, [5] pattern present, [6] PRBS checker in sync |
| 0x01 | COARSE | r | 64 | coarse code |
| 0x02 | FINE | r | 32 | fine code |
| 0x03 | RETRIES | r | 0 | retries since the last lock, 0 to 4 |
| 0x04 | LOCK_LOSSES | r | 0 | lock losses since reset, saturating at 255 |
| 0x05 | PRBS_LOW | r | 0 | error count [7:0]; reading it holds [15:8] for PRBS_HIGH |
| 0x06 | PRBS_HIGH | r | 0 | error count [15:8], as held |
| 0x07 | PRBS_CONTROL | w | | 1 in bit 0 clears the error count |
| 0x08 | BOOST | rw | 3 | CTLE boost, drives boost[1:0] |
| 0x09 | COARSE_TIMEOUT | rw | 32 | COARSE time-out in units of 64 words |
| 0x0A | FINE_TIMEOUT | rw | 64 | FINE time-out in units of 64 words |
| 0x0B | SETTLE_WORDS | rw | 24 | words after each code change of the search |
| 0x0C | VOTES_FINE | rw | 8 | net votes per fine step in FINE, 1 to 63 |
| 0x0D | VOTES_LOCKED | rw | 16 | net votes per fine step in LOCKED, 1 to 63 |
| 0x0E | FINE_LSB | rw | 40 | fine step in 0.001 % of the ring frequency |

A word is 10 bits (4 ns in lock). Unused addresses read 0, and writes to them or to read-only registers are ignored.

## Training sequence

The timing controller sends the training pattern (five ones, five zeros) until lock rises, and again whenever lock
falls. rst_n low stops the ring and puts coarse at 64, fine at 32 and cp_en low.

| State | Codes | cp_en | lock | Leaves |
|---|---|---|---|---|
| RESET | 64, 32 | 0 | 0 | for WAIT after 32 words |
| WAIT | 64, 32 | 0 | 0 | for COARSE when the pattern is present (64 words with rising edges at the pattern's spacing) |
| COARSE | search | 0 | 0 | for FINE when the search ends, for WAIT on a failed search or the time-out |
| FINE | preset, then integral path | 1 | 0 | for LOCKED once qualified over 1024 words, for WAIT on an idle line or the time-out |
| LOCKED | integral path | 1 | 1 | for WAIT on lock loss |
| FAIL | 64, 32 | 0 | 0 | on rst_n only, after the fourth retry |

COARSE counts the data samples between successive rising edges of the pattern, which is 10 in lock, and runs a
successive approximation on the coarse code from 64 on the sign of the summed count minus 10 over 128 words a step.
It ends only if the last measurement gives 10 within 1, and that measurement presets the fine code. In FINE and
LOCKED the charge pump moves the ring for every vote, and the controller steps the fine code by one for every 8 net
votes (16 in LOCKED), recentring by one coarse step and 16 fine steps in one update when the fine code passes 56 or 8.
Lock is qualified on transitions in every word, the period count at 10 and a fine code within 2 LSB over 1024 words.
Lock drops after 256 idle words (no transition, or more than three quarters of the samples equal to those five UI
earlier) or on more than two recentrings within 1024 words.

| Step | Budget | Model and RTL, tt / ss / ff |
|---|---|---|
| ring start after rst_n | 0.5 us | |
| pattern present | 0.3 us | |
| coarse search, 7 steps of 128 words and settling | 4.0 us | |
| fine lock with both paths on | 3.0 us | |
| lock qualification over 1024 words | 4.1 us | |
| total, lock from reset | 11.9 us (limit 20 us) | 9.33 / 9.31 / 9.68 us |

doc/plots/training_tt.png is the coarse and fine code and the state against time from reset at tt, drawn by
benches/plot_training.py from the tt run of `make fits` (model and RTL).

![Training trace at tt](plots/training_tt.png)

## Results

The figures below come from `signoff run signoff/tatrec.toml` as `.ci/run` ran it on a clean clone of commit
3d73314 on this machine, with an empty HOME, unless a line names another run. Transistor figures are ngspice on the kit's models, with
the detector slice extracted from its layout (Magic, capacitance only) and every other block from its schematic with
estimated wire loads. Model figures are the Python model fitted to that corner's block runs, with the controller's
RTL in Icarus around it. The lane runs on the codes that the controller found on the model.

### Rows of the specification

| Row | Limit | tt | ss | ff | From |
|---|---|---|---|---|---|
| PRBS7 bit errors through channel (bits compared) | 0, at least 127 bits | 0 (140) | 0 (140) | 0 (140) | transistors, extracted slice |
| Eye height at CTLE output (mVppd) | at least 60 | 227 | 225 | 219 | transistors, extracted slice |
| UP or DN pulses outside a valid window | 0 | 0 | 0 | 0 | extracted slice |
| Unit intervals with both UP and DN | 0 | 0 | 0 | 0 | extracted slice |
| Edge clock to UP or DN, +-20 mV held at the samplers (ps) | at most 800 | 612 | 791 | 501 | extracted slice |
| Sampler offset sigma, 30 fixed-seed mismatch samples (mV) | at most 8 | 4.84 | | | extracted slice |
| Sampler offset left after the trim search, sigma of 30 samples (mV, plan) | at most 1 | 0.843 | | | extracted slice |
| Offset trim step, codes -1 and +1, worse sampler (mV, plan) | at most 2.5 | 1.5 | 1.25 | 1.75 | extracted slice |
| Offset trim range either way, codes -63 and +63, worse sampler (mV, plan) | at least 40 | 64.9 | 57.9 | 70.1 | extracted slice |
| Ring at lowest code (MHz) | at most 450 | 265 | 231 | 299 | schematic |
| Ring at highest code (MHz) | at least 550 | 720 | 587 | 857 | schematic |
| Energy per bit, termination to retimer with clock buffers (pJ/bit) | at most 12 | 3.98 | 3.34 | 4.83 | transistors, extracted slice |
| Energy per bit, stretch (pJ/bit) | at most 7 | 3.98 | | | transistors, extracted slice |
| Lock from reset on the training pattern (us) | at most 20 | 9.60 | 9.79 | 9.26 | model and RTL |
| Jitter tolerance, 1 MHz SJ with 300 ppm, stretch (UIpp) | at least 0.3 | 6 | 4 | at least 8 | model and RTL |
| Model against transistors, CTLE eye height (%) | at most 20 | 6.41 | 3.66 | 8.62 | model and transistors |
| Logic bench failures / cases / unknown outputs after reset | 0 / at least 8 / 0 | 0 / 32 / 0 | | | RTL in Icarus |
| Routing violations of the controller's flow | 0 | 0 | | | stock OpenROAD flow, routed |
| Setup / hold slack, slow corner, 5 % derate (ns) | at least 0 / 0 | 0.014 / 0.274 | | | stock OpenROAD flow, routed |
| Setup / hold slack, fast corner, 5 % derate (ns) | at least 0 / 0 | 1.134 / 0.106 | | | stock OpenROAD flow, routed |

The detector rows come from the detector bench's +-20 mV levels from 200 ohm, which hold or move away from balance
while each sample is taken, and a vote takes longer, and at ss can take more than 800 ps, when a sample lies nearer
balance or is moving towards balance as it is taken (803.1 to 816.6 ps on three untrimmed mismatch samples at ss,
signoff sim of 6b8e136, listed as detector_delay_mismatch).

Energy, the sampler offset and the logic rows are judged at tt, and the flow runs its own slow and fast corners; the
ss and ff energy is printed by the same bench. The jitter search stops at 8 UIpp and found no failing amplitude at
ff (jtol_failure_found = 0), so the ff figure is a floor. It
assumes 2 ps rms of random jitter on every transmitter edge, no sampler noise and the fitted sampler offsets, and it
is a model estimate. A lane run of 140 compared bits proves no error rate, and ngspice's devices are silent in
transient.

The drawn slice is judged alone by signoff/tatrec_slice.toml, which printed SIGNOFF PASS in the same CI run: DRC
clean with the kit's deck, LVS matched (184 devices after parallel fingers merge), and the edge clock to UP or DN
with +-20 mV held at the samplers 612, 791 and 501 ps at tt, ss and ff on the extracted netlist.

### Rows of the plan

| Row | Limit | tt | ss | ff | From |
|---|---|---|---|---|---|
| worst phase step of a code change while the ring runs, every segment boundary both ways (ps) | at most 40 | 32.7 | 45.9, missed | 25.3 | schematic |
| loaded ring error at the handed codes, share of the hold range | at most 0.333 | 0.017 | 0.030 | 0.075 | schematic ring, model hold range |
| edge clock to UP or DN, +-20 mV held at the samplers, budget before extraction (ps) | at most 700 | 612 | 791, missed | 501 | extracted slice |
| CTLE output offset sigma, two stages, 30 samples (mV) | at most 4 | 2.44 | | | schematic |

## Energy per bit by block

The lane bench integrates the lane's supply charge over the compared bits and gives 3.72 pJ/bit at tt (9.30 mW at
2.5 Gb/s), from termination to retimer with the phase buffers. The split by block comes from the block benches at
tt, each with its block loaded as in the lane (`make block-power`, record doc/runs/block_power_tt.txt). Their sum
lies within 0.3 % of the lane's own figure.

| Block | Bench | Power (mW) | Energy (pJ/bit) | Share |
|---|---|---|---|---|
| termination, bias and two CTLE stages | ctle, schematic | 4.52 | 1.81 | 49 % |
| five detector slices | detector, one extracted slice of 477 uW | 2.39 | 0.95 | 26 % |
| DAC, charge pump, ring, ten phase buffers and divider, at mid-code | ring, schematic | 2.14 | 0.85 | 23 % |
| retimer | retimer, schematic | 0.23 | 0.09 | 2 % |
| sum of the blocks | | 9.28 | 3.71 | |
| whole lane, compared bits | lane, extracted slices | 9.30 | 3.72 | |

The split above is that of the run before the DAC reference, the pump and the slice changed, and `make block-power`
was not run again. The lane now gives 3.98 pJ/bit at tt (CI run of 3d73314), 0.26 more. One slice takes 564 uW on
the present detector bench, which clocks it through the phase buffers, against 477 uW in the split, about 0.17
pJ/bit for five slices. By count of devices, the DAC draws its full-scale current at every code and the bandgap's
22.1 uA (20.2 before) adds about 66 uW, and the pump's replica and mirrors about 25 uW, together about 0.04 pJ/bit.
The rest was not analysed.

The termination draws from the line, not from vdd, since the link is DC-coupled. The two CTLE stages take half of
the lane's power. The ring bench runs at mid-code (64, 32) with its phases loaded by 44 fF each in place of the
samplers and retimer, while the lane runs at the handed codes (67, 40 at tt). The specification's limit is 12 pJ/bit
and its stretch 7 pJ/bit, and the plan's budget was 4.6 pJ/bit.

## Margins

### Eye at the CTLE output

The transistor eye is measured on the compared bits of each lane run, at the best of 40 phases and the best
whole-UI delay. Its width is the span of those phases over which the inner eye stays open (10 ps grid, centred on the
best phase), drawn by benches/plot_eye.py from the same run. The model's eyes come from the pulse response fitted at
the same corner, on one PRBS7 period and by peak distortion.

| Figure | tt | ss | ff | From |
|---|---|---|---|---|
| inner eye height (mVppd) | 227 | 225 | 219 | transistors, extracted slice |
| inner eye width (ps) | 290 | 300 | 340 | transistors, extracted slice |
| PRBS7 eye height / width (mVppd / ps) | 245 / 334 | 237 / 308 | 241 / 348 | model |
| worst-case eye by peak distortion, height / width (mVppd / ps) | 170 / 273 | 172 / 248 | 160 / 285 | model |

![CTLE output eye at ss](plots/ctle_eye_ss.png)

### Voltage budget

What is left on each side of the eye after the root-sum of the 3 sigma CTLE output offset (2.44 mV sigma) and
sampler offset (4.84 mV sigma), 16.3 mV together, both from their 30-sample mismatch benches at tt, with the
transistor eyes above (CI run of 3d73314).

| Figure | tt | ss | ff |
|---|---|---|---|
| half the transistor eye (mV) | 113.5 | 112.7 | 109.4 |
| left to resolve (mV) | 97.2 | 96.5 | 93.1 |
| left at the specification's 60 mVppd eye (mV) | 13.7 | 13.7 | 13.7 |

### Timing budget

| Figure | tt | ss | ff |
|---|---|---|---|
| transistor eye width (ps) | 290 | 300 | 340 |
| phase spacing, ring and buffers, both ways (ps) | 20 | 20 | 20 |
| sampler aperture (ps) | 30 | 30 | 30 |
| word clock wander over the compared words, transistors with the extracted slice (ps pp, allowance 30) | 48.3 | 39.1 | 54.1 |
| left after the allowances (ps, 200 needed) | 192 | 211 | 236 |
| bang-bang limit cycle, model (ps pp), for comparison | 37.0 | 21.2 | 45.8 |

Every figure is from the CI run of 3d73314. The transistor wander is 1.2 to 1.8 times the model's limit cycle,
because the transistor pump moves the clock further per pulse than the model's step per vote, and with it the budget
is short by 8 ps at tt (doc/notes/lane-clock-wander.md, listed as clock_wander). The open-loop scan
below shows far more sampling margin than the budget asks for.

### Bang-bang loop

| Figure (model fitted at each corner, lane benches of the CI run of 3d73314) | tt | ss | ff |
|---|---|---|---|
| phase step per vote at 20 mV, UP / DN (ps, plan 4 to 8) | 6.12 / 5.84 | 3.18 / 3.17 | 7.57 / 7.20 |
| phase step per UP / DN pulse fitted to the word clock, transistor lane with the extracted slice (ps) | 8.9 / 8.8 | 6.6 / 7.5 | 9.0 / 9.2 |
| hold range, ring fast / slow (%) | 0.81 / 0.86 | 0.56 / 0.56 | 0.97 / 1.02 |
| handed codes' ring error, share of the hold range | 0.017 | 0.030 | 0.075 |
| pull-in from the worst of 8 start phases (bits) | 64 | 3113 | 51 |
| limit cycle (ps pp) | 37.0 | 21.2 | 45.8 |
| word clock wander over the compared words, transistor lane with the extracted slice (ps pp) | 48.3 | 39.1 | 54.1 |
| integral gain per controller cycle in FINE (limit 0.347) | 0.076 | 0.093 | 0.079 |

The hold range takes the 300 ppm of the specification at every corner with room to spare. The step per vote falls
below 4 ps at ss, since it follows the detector's pulse width (242 ps at ss, 442 ps at ff at 20 mV on the model
bench's detector deck), while the pump's share of the control current is now the same at every code
(doc/notes/clocking-pump-mirror.md). Both are on the open list (cp_step, model_limit_cycle). The transistor lane's
own step per pulse, fitted to its word clock, is up to 1.6 times the model's at full swing, which is why its wander
exceeds the model's limit cycle (listed as model_vote_step).

At ss one of the eight start phases puts the clock 198 ps from the centre of the data eye, within 2 ps of half a UI.
There the data samplers sit on the transitions, UP and DN come equally often, and the model's pull-in run, which has
no jitter and no sampler noise, stays near that point for 3113 bits before it pulls in. The other seven starts come
within 0.1 UI in at most 77 bits (the model run start by start on the ss fit of the same CI run, a one-off run
outside the benches). This is the bang-bang loop's hang-up point. The transistor lane released half a UI late pulled
in within 50 bits (below).

`make lane-start-phase-ss` (doc/runs/lane_start_phase_ss.txt, transistors with the extracted slice) releases the
ring 200 ps, half a UI, later than the CI lane at ss. The transistor loop pulled the word clock 190 ps and came within 0.1 UI of its settled phase 50 bits
after the data reached the CTLE output, against the model's worst pull-in of 127 bits at ss, and compared 200 bits
with no error. The record holds the rows; the pull-in and trim figures here were read from the runs' command.log
files, which are not kept.

In a mismatch sample the lane deck trims its codes on its own ring before the PRBS7. `make lane-mismatch-ss`
(doc/runs/lane_mismatch_ss.txt) found the codes handed on samples 1 and 2 3.35 % slow and 6.03 % fast on the lane's
own ring, trimmed them to within 0.07 and 0.15 of the hold range, and compared 140 bits with no error in both
(doc/notes/lane-mismatch-ss.md).

### Sampling-phase margin

`make margin-scan` runs the transistor lane at tt (extracted slice) open loop, with the transmitter's data delayed
in 25 ps steps across one UI, and compares at least 140 bits at each of 16 phases. A short probe of the lane's own
ring at the handed codes 67/40 found it 0.106 % fast, so the scan runs at 67/37, where the ring is 0.014 % slow and
the phase moves 8 ps over the 58.5 ns compared (doc/notes/margin-scan.md). The offset came from the lane deck's
1 Gohm shunt to ground, since raised to 10 Gohm, and the scan was not run again. The data samplers give 8 phases and the
edge samplers, 200 ps later, the other 8.

| Figure (transistor lane, tt, record doc/runs/margin_scan_tt.txt) | Value |
|---|---|
| phase where the UP and DN votes balance, where the loop settles | +5 ps |
| error-free phases | -150 to +150 ps, 13 of 16 |
| margin to the first failing phase, early / late | 180 / 170 ps |
| failing phases (errors / bits) | -200 ps (alignment lost), -175 ps (alignment lost), +175 ps (4 / 140) |

![Sampling-phase scan at tt](plots/margin_scan_tt.png)

A scan of 140 bits a point proves no error rate. The grey curve of the plot is the model's estimate from the
fitted pulse response with no noise and no offsets, placed at the lane's settling phase. It opens from -164 to
+168 ps, so both of its edges fall between the transistor lane's last error-free and first failing phase.

## Changes from the published design

The detector and the loop structure follow "Multiphase CDR with a Glitch-Free Bang-Bang Phase Detector for Display
Driver ICs" (1.2 to 3.4 Gb/s, 0.18 um CMOS at 1.8 V). Its principle is kept: StrongARM samplers feed the phase
detection latches directly, clocked by valid signals that mask the precharge state, so the detector answers within
1 UI with no retiming stage (section II B). We carried it to SG13G2 at 1.2 V with the changes below.

| Published design (section) | TATREC | Reason |
|---|---|---|
| 0.18 um CMOS at 1.8 V, 1.2 to 3.4 Gb/s (IV, Table I) | SG13G2 at 1.2 V, 2.5 Gb/s only | the product's process and link rate |
| AFC loop setting the VCO's negative supply with a 7-bit code (III A) | 7-bit coarse current DAC set by a successive approximation in the controller on the training pattern | no reference clock, and a DAC keeps its code through supply steps |
| PFD loop with a sub-uA charge pump (III A) | removed | a source driver has no reference clock |
| PD charge pump into a shared loop filter (III A) | charge pump straight into the ring's control node as the proportional path, integral path digital on a 6-bit fine DAC | no large filter capacitor, and the proportional path keeps the detector's 1 UI latency |
| VCO tuned by its negative supply (III A) | five-stage pseudo-differential current-starved ring with cross-coupled keepers, tuned by steered current DACs | headroom at 1.2 V, and a code step that moves the clock by at most 40 ps |
| NAND gates forming DV and EV from each sampler's outputs (II B) | AOI22 gates that are high only while a sampler's two ports differ | at 1.2 V a StrongARM held at its balance point pulls both ports low, which a NAND reads as a decision |
| StrongARM outputs routed straight to the XOR latches (II B) | two inverters after each latch node, the latches fed by the decided-side signals | at 1.2 V the latch cannot drive the port wiring in time, and the decided-side signals rise only on a decision, so precharge opens no path |
| XOR-based latches on D, E and the next D (II B) | NMOS domino latches that vote only when D and the next D differ, with the valid signals at the top of the stack | UP and DN exclusive by construction, and two gates less from the last decision to the vote |
| latches reset between votes by the valid signals (II B) | each vote node also held reset while the slice's own data sample is not valid, and the output gates open only while the data and edge clocks are both high | the phase buffers hold each phase high for 55 to 59 % of the cycle, and at ss the samplers' precharge comes back too late for the EV and DVX reset alone (doc/notes/slice-stale-vote.md) |
| lock signal dividing the recovered clock (IV) | lock qualified on transitions, the pattern's period and a quiet fine code, lock loss on an idle line, retries and FAIL, registers and a PRBS7 checker | the timing controller must know when to send the training pattern again |

## Plots

| Plot | Drawn by | From |
|---|---|---|
| doc/plots/channel_loss.png | benches/plot_channel.py (`make plots`) | ngspice ac of the channel model (spice/tatrec_channel.sp) |
| doc/plots/ctle_eye_ss.png, ctle_eye_tt.png | benches/plot_eye.py (`make eye-plot EYE_CORNER=ss EYE_RUN=...`) | the lane bench's waveforms at ss and tt of the clean-clone CI run of 3d73314, extracted slice |
| doc/plots/margin_scan_tt.png | benches/plot_margin.py (`make margin-plot`) | `make margin-scan`, transistor lane at tt, extracted slice |
| doc/plots/training_tt.png | benches/plot_training.py (`make training-plot`) | the tt run of `make fits`, model and RTL |
| doc/plots/slice_layout.png | layout/plot_layout.py (`make layout-plot`) | build/layout/tatrec_slice.gds from layout/tatrec_slice.tcl |

## Open items

Every row that is not met and every part of the specification not built yet stands in signoff/pending, which CI
prints. No release is cut while one does. The release run of 32c4ac6 (doc/runs/release.txt) passed the slice's
configuration and failed the lane's on the plan's own row detector_delay_margin alone, and the open list holds the
crossed pairings, the plan budgets still missed (detector delay and pulse width at ss, t_cq, slice power, step per
vote, limit cycle, hold-run margin, the code step at the 15/16 boundary at ss, the timing budget with the transistor
wander), the model's step per vote against the transistor's, sampler offset calibration (the specification's later
work), the recorded case that misses a row and CI time.
