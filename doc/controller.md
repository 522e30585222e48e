# Controller

The controller (rtl/, top tatrec_ctrl) trains the lane and holds it in lock. It runs on the lane's own word clock, so
every clock it has comes from the ring that it tunes. It finds the coarse code on the training pattern, closes the
integral path on the fine code, qualifies lock on positive evidence, drops lock when the line dies, checks PRBS7 on the
received data and holds the settings in a register block.

| File | Contents |
|---|---|
| tatrec_ctrl.sv | top, received data |
| tatrec_reset_sync.sv | reset release on clk_word |
| tatrec_gearbox.sv | clk_ctrl divider, 10 to 20 bit gearbox |
| tatrec_votes.sv | vote decode and counts |
| tatrec_codes.sv | integral path, recentring, DAC code registers |
| tatrec_monitor.sv | pattern edges, spacing, presence, idle words |
| tatrec_measure.sv | period count of one search window |
| tatrec_preset.sv | fine preset after the search |
| tatrec_seq.sv | sequencer, time-outs, qualification, lock loss |
| tatrec_prbs.sv | PRBS7 checker |
| tatrec_regs.sv | register block |

## Clocks and reset

ring_en is rst_n itself, so the ring runs only while rst_n is high. Every flop has an asynchronous reset, released by
two flops on clk_word. Reset gives coarse 64, fine 32, cp_en and lock low, boost 3 and clk_ctrl low, with clk_word
stopped.

clk_ctrl is clk_word divided by two in a toggle flop. A second flop toggles alongside it wherever logic on clk_word
needs to know the phase, so the clock net carries no logic load. Logic on clk_ctrl reads only clk_word registers that
load on the edge where clk_ctrl falls. Each such path has one clk_word period, and no register read by clk_ctrl
changes on a clk_ctrl rising edge, which also keeps RTL simulation free of races at the shared edges.

For the flow, clk_word is 2.222 ns and clk_ctrl is a generated clock of half its rate from the Q pin of
u_gearbox.clk_ctrl. The logic runs on the ring through every trial code of the search, so this is the ring at 900 MHz,
the highest that the ring may reach at any code and any pairing of process, supply and temperature. data and edge change 0.45 ns after clk_word at most, and the register port is
synchronous to clk_ctrl. The clk_word registers that clk_ctrl logic reads never change at a rising edge of clk_ctrl,
so their hold is checked one word edge later (a multicycle in flow/tatrec_ctrl.sdc). Without it the timer checks
hold at the shared edge, which no such path uses, and at the slow corner the deeper clk_ctrl tree turned that into
762 misses that the flow could not repair (doc/notes/flow-timing.md).

## Gearbox and received data

The first word of each pair loads where clk_ctrl rises and the pair loads where it falls, bit 0 first in time
(bits 0 to 9 from the older word). rx_data is the pair on clk_ctrl, and rx_valid follows lock one clk_ctrl cycle
later. The pairing of words is arbitrary after reset, as is the pairing of ring cycles into words.

## Integral path

Vote k of a word weighs the edge sample between data k-1 and data k, and vote 0 uses edge 9 and data 9 of the word
before. When the data samples differ, an edge sample equal to the later one is UP (the clock lags, raise the ring
current) and one equal to the earlier one is DN.

The votes are counted in a pipeline that pairs words one word later than the gearbox, so the older word of each vote
pair gets three clk_word stages before clk_ctrl and the newer one two. Edges are counted from the clk_word edge after
which the older word (a) is on the inputs.

| Edge | clk_ctrl | Word a | Word b |
|---|---|---|---|
| 0 | rises | on the inputs | |
| 1 | falls | decoded | on the inputs |
| 2 | rises | counted in groups of five | decoded |
| 3 | falls | up and down sums | counted in groups of five |
| 4 | rises | up and down votes of the pair | |
| 6 | rises | fine and coarse codes | |

The worst vote is edge sample 9 of a word b, which waits for data 0 of the next word and so rides with the next pair.
It is taken 2.47 ns before its word's edge (2.2 ns of ring time plus 0.27 ns of divider delay at ss) and reaches
the fine register seven edges later, 30.5 ns at 500 MHz. Edge sample 0 of a word a is 6.07 ns old at its edge and
arrives six edges later, 30.1 ns. The plan's limit is 32 ns, and the delay scales with the ring period. The fine
register's clock-to-output time comes on top.

The integral path holds the net votes not yet turned into a step, between -64 and 63. A pair that brings the count to
N or more steps fine up and takes N off, and one that brings it to -N or less steps down and adds N. N is VOTES_FINE in
FINE and VOTES_LOCKED in LOCKED, and one step per clk_ctrl cycle is the most. A step that takes fine above 56 moves
coarse up by one and fine down by 16 on the same edge (56 to 41), and one below 8 moves coarse down and fine up (8 to
23). At coarse 127 or 0 the fine code runs on to its own end instead. The search and the sequencer load both codes
together, and the count is cleared on every load and whenever the path is off.

## Line tests

The data samples of each pair are tested with the pair before.

- A rising edge of the pattern is two zeros followed by two ones, so a single wrong sample never adds an edge.
- The spacing holds when every interval between rising edges is 5 to 17 samples and no three intervals in a row
  are all 5. The ring gives intervals of 20 f_ring samples (f_ring in GHz), 6 to 16 from 0.6 to 1.6 times 500 MHz,
  which covers the 0.79 to 1.25 of the mid-code at every corner with room on both sides. Jitter and a single wrong
  sample move an edge by one sample, hence the one sample of slack at each end. A ring at 0.6 gives 5s among its
  6s, but three of its intervals span 17 samples or more. A dead line repeats every 5 samples and the 2:1 harmonic
  averages 5, so neither holds the spacing for long.
- The pattern is present after 64 words of holding spacing. An idle line has no edges and a dead line repeats every 5
  samples, so neither is ever present.
- The period holds when every interval is exactly 10, whatever the spacing test accepts.
- A word moves when it holds a transition, counting the one from the word before.

### Lock loss on a dead line

When the transmitter stops, the termination holds the line at 0 V differential and every sampler decides on its own
offset. The five data samplers then rarely agree, so a word such as 1,1,0,0,0 repeats every ring cycle with every edge
sample at 1. Such words hold transitions and the votes of different slices cancel, so neither the transition test nor
the recentring count drops lock.

- A word counts as idle when it has no transitions, or when more than three quarters of its samples equal the samples
  five UI earlier (a ring-cycle repeat). The monitor counts the 10 data samples, so 8 equal samples make a word idle.
- Lock drops after 256 consecutive idle words, in FINE and in LOCKED.
- The logic bench has a case on the model with separate, mixed sampler offsets and a stopped transmitter, which must
  drop lock and request training (case_dead_line_offsets).

## Frequency search

COARSE runs a successive approximation on the coarse code with fine at 32 and the charge pump off. Each step waits
SETTLE_WORDS after the code change, then counts over 128 words. The intervals between the first and the last rising
edge of the window add up to the samples between those two edges, so the measurement keeps only the two positions
and the number of edges n.

    sum = (last - first) - 10 (n - 1),  intervals = n - 1

A positive sum means a fast ring. A window in which the spacing failed anywhere, or with fewer than two edges, is
measured again at the same code. A window that holds its spacing has 241 edges at most, so the 8-bit edge count
never wraps in a window that is used. The search starts at 64 and steps by 32, 16, 8, 4, 2 and 1 on the sign of the sum,
then measures once more at the last code. It ends only if that measurement averages 10 within 1 (|sum| no more than
the intervals), and otherwise counts a retry and returns to WAIT.

The last measurement presets the fine code. The ring is off by sum / (10 intervals), so

    steps = round(|sum| 10000 / (intervals FINE_LSB)),  fine = 32 - steps (fast) or 32 + steps (slow)

limited to 0 to 63, with FINE_LSB in units of 0.001 %. The preset takes about 40 clk_ctrl cycles, since products and
quotient are formed one bit a cycle.

Note that the default of 24 settling words (96 ns) assumes a DAC that settles within a few ns of a code step. A DAC
whose steps kick its bias for longer (doc/notes/clocking-vbp-kick.md) needs a larger SETTLE_WORDS.

## Sequencer

| Code | State | Codes | cp_en | lock | Leaves |
|---|---|---|---|---|---|
| 0 | RESET | 64, 32 | 0 | 0 | for WAIT after 32 words |
| 1 | WAIT | 64, 32 | 0 | 0 | for COARSE when the pattern is present |
| 2 | COARSE | search | 0 | 0 | for FINE when the search ends, for WAIT on a failed search or the time-out |
| 3 | FINE | preset, then integral path | 1 | 0 | for LOCKED when qualified, for WAIT on an idle line or the time-out |
| 4 | LOCKED | integral path | 1 | 1 | for WAIT on lock loss |
| 5 | FAIL | 64, 32 | 0 | 0 | on rst_n only |

Every entry to WAIT or FAIL loads 64 and 32, turns cp_en and the integral path off and starts the presence count
again. A failed search and the COARSE and FINE time-outs count a retry when the pattern is present, and an idle line
in FINE returns to WAIT without one. The fourth retry goes to FAIL instead of WAIT. The retry count is cleared when
LOCKED is reached.

FINE qualifies lock over 1024 words in which every word moves, the period holds in every pair, coarse stays put and the
fine codes span 4 at most, so that every code lies within 2 LSB of one value. Anything else starts the 1024 words
again. The span rule takes the integral path's own limit cycle at ss, which covers 4 codes
(doc/notes/controller-fine-qualify.md).

LOCKED drops lock after 256 consecutive idle words, or when a recentring comes less than 1024 words after the
recentring two before it, and counts a lock loss. Once locked the link carries data rather than the pattern, so the
pattern tests play no part in holding lock.

## PRBS7 checker

The checker (x^7 + x^6 + 1, as benches/stimulus.py prbs7) loads its state from the last seven bits of a received
word and then runs on its own, so one bit error counts once. It is in sync after a word that matches completely, and
drops sync on a word with 6 or more mismatches, which is not counted. Words with 1 to 5 mismatches add to a 16-bit
count that saturates. An all-zero seed is never taken, so an idle line does not sync it.

## Registers

The port is synchronous to clk_ctrl. A write takes effect at a rising edge with reg_we high, and reg_rdata is
registered, giving the register addressed at the previous rising edge. Unused addresses read 0 and writes to them
or to read-only registers are ignored.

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
| 0x09 | COARSE_TIMEOUT | rw | 32 | COARSE time-out in units of 64 words (2048 words) |
| 0x0A | FINE_TIMEOUT | rw | 64 | FINE time-out in units of 64 words (4096 words) |
| 0x0B | SETTLE_WORDS | rw | 24 | words after each code change of the search |
| 0x0C | VOTES_FINE | rw | 8 | net votes per fine step in FINE, 1 to 63 |
| 0x0D | VOTES_LOCKED | rw | 16 | net votes per fine step in LOCKED, 1 to 63 |
| 0x0E | FINE_LSB | rw | 40 | fine step in 0.001 % of the ring frequency |

A time-out of 0 ends the state on its first cycle, and a vote setting of 0 steps on every cycle.

## Ports

| Port | Dir | Description |
|---|---|---|
| clk_word | in | word clock from the lane, stops while the ring is held |
| rst_n | in | asynchronous, active low |
| data[9:0], edge[9:0] | in | retimed samples on clk_word, bit 0 first in time |
| ring_en | out | rst_n |
| coarse[6:0], fine[5:0] | out | ring DAC codes |
| cp_en | out | proportional path enable |
| boost[1:0] | out | CTLE boost |
| lock | out | to the timing controller, low requests training |
| clk_ctrl | out | clk_word / 2 |
| rx_data[19:0], rx_valid | out | received pairs on clk_ctrl, bit 0 first in time |
| reg_addr[5:0], reg_wdata[7:0], reg_we, reg_rdata[7:0] | in/out | register port on clk_ctrl |

Because edge is a keyword of SystemVerilog, the RTL declares that port as the escaped identifier `\edge`. Icarus,
Yosys and cocotb (`dut["edge"]`) all see it as edge.

## Verification

### Logic bench

tb/logic.py builds rtl/ with Icarus through cocotb and runs the cases of tb/cases.py around the loop model
(model/loop.py) with the fits of tests/cases/. The harness in tb/harness.py reads the codes and cp_en just after each
rising edge of clk_word, hands them to Link.word and drives the next edge one model word period later, so the
controller's clock follows the model ring. The word that Link.word returns is the one the retimer delivers at the next
edge, so the harness puts it on data and edge 0.3 ns after that edge, and the co-simulation carries the whole vote
delay. The harness stands in for the timing controller as well: it sends the training pattern while lock is low and
PRBS7 while it is high, except where a case stops the transmitter. A few cases write internal registers to start FINE
from a chosen code or to close the integral path on synthetic words.

The bench prints failures, cases and unknown_outputs, then `case_<name> = 0` for a pass and 1 for a failure with a
figure or two for each. Every limit is a count of words. The run below is `signoff sim signoff/tatrec.toml logic --out
build/ctrl-logic` on this tree, RTL around the model with the provisional fits (model figures, not transistors): 32
cases, 0 failures, 5.8 minutes with its four groups on one core. It met logic_failures, logic_cases and
logic_reset.

| Case | Pass rule | Result |
|---|---|---|
| reset | Icarus, clk_word never moves: every output known, reset values right | 0 unknown |
| lock_tt, lock_ss, lock_ff | lock within 5000 words, then 2048 words of PRBS7 with lock high, no slip, no bit error in the model or the checker | 9.33, 9.33, 9.66 us |
| idle_line, idle_line_offsets | stopped transmitter, 4096 words in WAIT with 64/32 and cp_en low, zero and mixed sampler offsets | pass |
| pattern_gap_coarse | 512 idle words during COARSE: no retry, lock after | 8.38 us after |
| pattern_gap_timeout | idle past the COARSE time-out: WAIT with no retry, lock after | 9.23 us after |
| pattern_gap_fine | idle during FINE: WAIT with no retry, lock after | 9.23 us after |
| dead_line_offsets | data offsets +3, +3, -3, -3, -3 mV and edge +3 mV, transmitter stopped in LOCKED: lock drops within 1024 words, WAIT with 64/32, then 4096 words in WAIT | drop after 268 words |
| ring_slow_30 | ring curve moved down to 350 MHz at 64/32: search within one coarse LSB of 500 MHz, lock | 0.48 LSB, 10.03 us |
| ring_fast_30 | ring scaled to 650 MHz at 64/32: the same | -0.44 LSB, 9.54 us |
| ring_mid_60, ring_mid_147, ring_mid_160 | ring at 300, 735 and 800 MHz at 64/32 (0.6 moved down in Hz, the others scaled): the same | 0.83, 0.93, -0.28 LSB, 10.45, 9.46, 9.05 us |
| ring_mid_60_loss, ring_mid_147_loss, ring_mid_160_loss | the same rings, locked, then the transmitter stopped for 512 words: lock drops, 64/32, then the search within one coarse LSB of 500 MHz and relock | 0.83, 0.93, -0.28 LSB, relock 10.29, 9.40, 9.13 us |
| ring_harmonic | ring scaled to 250 MHz at 64/32: no lock in 10000 words | pass, WAIT throughout |
| fine_residual_up_ss, fine_residual_down_ss | FINE restarted one coarse code off 500 MHz: LOCKED within the FINE time-out | 1164, 1136 words |
| fine_phases_ss | FINE restarted from 8 transmitter phases with the code 2 fine steps low, exact and high: every start LOCKED within the time-out and no slip in 1024 words after | 0 of 24 failed, worst 1072 words |
| recentre_limits | transmitter rate moved 250 ppm every 64 words in LOCKED until fine passes 56 and then 8: each recentre one update of both codes, no slip | -7000 ppm reached |
| recentre_every_code | ring drifted in LOCKED from coarse 1 down to 0 and up to 127 with a 40 ps step at every code change: a recentre up at every coarse code, no slip, lock high | 127 recentres, 0 slips |
| recentre_loss | ring drifted 16 DAC units every 300 words: lock drops at the third recentre | 3 |
| fail_unreachable | ss ring scaled to 487.5 MHz at its top code: FAIL with 4 retries and lock never high, FAIL held, left on rst_n | 21427 words |
| fail_search | ss ring scaled to 440 MHz at its top code: the search fails four times and ends in FAIL | 4699 words |
| lock_loss_retrain | transmitter stopped for 512 words in LOCKED, then the pattern: lock drops, relock, one lock loss counted | drop after 278 words, 9.24 us |
| reset_in_locked | rst_n in LOCKED: 64/32 and RESET at once, lock within 5000 words | 9.33 us |
| vote_latency | one UP vote at each position of both words of a pair with VOTES_FINE at 1: fine steps, worst delay within 32 ns | 30.47 ns (7 word edges) |
| prbs_errors | PRBS7 words with 41 errors: counted exactly, cleared, no sync on the pattern | 41 of 41 |
| registers | reset values, two patterns in every setting, read-only registers, boost port | pass |

A ring scaled to 70 % at mid-code tops out at 486 MHz with the tt fit, so it cannot reach 500 MHz at all.
ring_slow_30 therefore subtracts a constant from the fit's ring frequencies instead, which keeps the tuning slope in
Hz, and the scaled slow ring serves as the calibration that can't succeed. The provisional fits hold no code-change
phase step, so recentre_every_code applies the plan's bound of 40 ps to every code change, fine steps included. It
will use the recorded fits' own step once they exist.

The worst FINE time at ss in these runs is 1164 words, so the FINE time-out of 4096 words is 3.5 times the slow-corner
time.

tests/test_rtl_units.py checks the preset arithmetic and the PRBS7 checker in Icarus against Python, the reset test,
and the bench's parsing and measurements, in about a second.

### Logic fault

tests/faults/controller_idle_repeat_dropped.patch drops the ring-cycle repeat from the idle test. Applied to a copy of
the tree and run with `python3 tb/logic.py`, it gave failures = 1 (case_dead_line_offsets, lock still high after 1024
idle words) and 25 passing cases.

### Synthesis and timing

`yosys -p "read_slang rtl/*.sv; synth -top tatrec_ctrl"` reads the RTL with no slang warning and infers no latch.
The kit's stock OpenROAD flow takes the controller to a routed block (flow/, `make flow`, doc/notes/flow-timing.md)
with 5454 cells besides fill, 694 of them flops. Timed with each corner alone on the routed design, with the flow's
SPEF and the 5 % derate, it leaves the slack below at 900 MHz, with no routing violation (attempt 5 of the flow
note, `signoff sim signoff/tatrec.toml flow --out build/ctrl-flow`).

| Figure | Slow (1.08 V, 125 C) | Fast (1.32 V, -40 C) |
|---|---|---|
| setup slack (ns) | 0.014 | 1.134 |
| hold slack (ns) | 0.274 | 0.106 |

The worst setup path at the slow corner runs from the down votes of the pair (u_votes.loss) to the coarse code on
clk_ctrl, and it has little to spare. The worst hold at both corners is from edge[9] into u_votes.last_edge, with
the retimer's shortest clock-to-output taken as zero.

## Open points

- The logic bench ran on the provisional fits. It must be rerun on the fits that the model bench records, and
  recentre_every_code with the measured code-change step.
