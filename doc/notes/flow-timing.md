# Controller: standard-cell flow at 900 MHz

The controller is taken from rtl/*.sv to a routed layout by the stock OpenROAD-flow-scripts flow on ihp-sg13g2. Yosys reads the SystemVerilog with read_slang (SYNTH_HDL_FRONTEND = slang). The flow repairs timing with the slow and fast Liberty corners loaded together, and flow/run_flow.py then times the routed design once for each corner with only that corner loaded, from the flow's own extracted SPEF. Those two sessions give the bench's figures. The bench is run with `make flow`, which calls `signoff sim signoff/tatrec.toml flow`, and it stops after the final report, without `make lvs`.

The settings follow the kit's known traps: CTS_CLUSTER_SIZE of 8 and CTS_BUF_DISTANCE of 100 um for the fanout limit of 8, tracks at 0.48 um by 0.42 um on Metal1 to Metal5, a global-route layer adjustment of 0.3, filler cells without decaps, and timing repair after the tree in POST_CTS_TCL with the SDC read again on the built tree. The core is at 50 % utilisation with a placement density of 0.6. NUM_CORES is the machine's core count and OR_SEED is 1.

## Constraints

clk_word has a period of 2.222 ns at the port, the ring at 900 MHz, which is the highest that any trial code reaches at any pairing of process, supply and temperature. clk_ctrl is a generated clock of half that rate on the Q pin of the toggle flop in u_gearbox, and a 5 % derate is set early and late on cells and nets.

| Ports | Timed against | Budget | Reason |
|---|---|---|---|
| data, edge | clk_word at the port | input 0.45 ns max, 0 min | retimer output bank; its shortest clock-to-output is not characterised |
| reg_addr, reg_wdata, reg_we | clk_ctrl forwarded to its port | input 2.0 ns max, 0 min | register master clocked from the clk_ctrl port |
| reg_rdata, rx_data, rx_valid, lock | clk_ctrl forwarded to its port | output 2.0 ns max, 0 min | receivers clocked from the clk_ctrl port |
| coarse, fine, cp_en, boost | clock pin of their register | 1.5 ns max, no hold | static DAC and control inputs; the rest of the 32 ns vote-to-DAC budget |
| rst_n into u_reset and the register resets | none | 2.222 ns max, no hold | asynchronous, release synchronised in u_reset |
| ring_en | none | untimed | rst_n itself, starts and stops the ring |

Every input is driven by sg13g2_buf_4 and every output carries 10 fF.

One exception relaxes a clock crossing. The 41 clk_word registers that logic on clk_ctrl reads (pair_data, a_up_sum, a_down_sum, b_counts and rst_word_n) have their hold checked against the word edge after a rising edge of clk_ctrl, not at it. They load only on the word edge where clk_ctrl falls, and rst_word_n is released while clk_ctrl is held low, so none of them can change at a rising edge of clk_ctrl. This is the rule of the Controller document (section Clocks and reset).

## Failures met

### No tree on clk_ctrl

A first run of the flow, before the bench script existed, stopped building the clk_ctrl tree with CTS-0105 ("already has clock buffer"), and about 580 registers hung on the toggle flop's own net. buffer_ports had put an output buffer on the clk_ctrl port, which sits on that net, and the tree builder skips a net that already has a buffer. The net is now dont_touch from the start of global placement until the resizer stage, so buffer_ports leaves it alone. The tree was then built from the Q pin, 4 to 5 buffers deep, with no change to the RTL.

### Hold at the crossing into clk_ctrl

A second such run found 762 hold misses after the tree, down to -1.27 ns, and the repair stopped at -1.06 ns. At the slow corner clk_ctrl reaches its registers about 1.4 ns after clk_word reaches its own, through the toggle flop and a deeper tree. The timer checked hold at the shared edge where clk_ctrl rises, which the RTL never uses for these paths, and that included the removal checks of all 582 clk_ctrl registers on rst_word_n. The multicycle exception above sets the check one word edge later, where the registers really change.

### Hold on the register port

Attempt 1 missed hold by 0.062 ns at the slow corner and 0.037 ns at the fast one, from reg_addr into u_regs. The tree builder left the clk_ctrl port on the toggle flop's net, so the forwarded clock left the block 0.96 ns after clk_word at the slow corner while the registers were clocked at 1.85 ns. The 0.9 ns between them had to come from hold buffers on the register inputs, and the flow's repair did not add them. post_cts.tcl now moves the port to the nearest leaf buffer of clk_ctrl with room for one more load under the fanout limit (121 um away in attempt 2), before the SDC is read again. The forwarded clock then sees the tree that its registers see.

The flow's own repair still reports hold misses of about 0.5 ns on the register outputs that it can't fix. With both corners in one session it mixes the corners in the forwarded clock's latency, and the same paths pass by 1.0 ns in the timing of each corner alone.

## Attempts

Each attempt is one run of `signoff sim signoff/tatrec.toml flow`, with --out build/flow-sim for attempts 1 to 3 and build/ctrl-flow for attempts 4 and 5 (the folder of attempt 4 was then kept as build/ctrl-flow-a). Attempts 1 to 3 time the ring at 800 MHz (clk_word 2.5 ns), and attempts 4 and 5 at 900 MHz (clk_word 2.222 ns) on 2 threads. Slack is in ns.

| Attempt | Change | route_violations | setup slow | hold slow | setup fast | hold fast | Cells | Minutes |
|---|---|---|---|---|---|---|---|---|
| 1 | first run | 0 | 0.1950 | -0.0621 | 1.1092 | -0.0369 | 5111 | 21.5 |
| 2 | clk_ctrl port on a leaf of its tree, utilisation 50 % from 40 % | 0 | 0.3063 | 0.2263 | 1.1000 | 0.0838 | 5115 | 19.3 |
| 3 | same design, runner also counting antenna nets and refusing timing warnings | 0 | 0.3063 | 0.2263 | 1.1000 | 0.0838 | 5115 | 18.1 |
| 4 | ring at 900 MHz, spacing test for 0.6 to 1.6 times 500 MHz with the rises before each rise counted by an adder | 0 | 0.0606 | 0.1801 | 1.1581 | 0.0595 | 6616 | 28.3 |
| 5 | the same test as four rises 5 samples apart (doc/notes/controller-ring-range.md) | 0 | 0.0139 | 0.2744 | 1.1342 | 0.1062 | 5454 | 22.1 |

Attempt 3 gave the same figures as attempt 2, as the flow has a fixed seed. In the clean-clone CI run of 5e43b54
the flow got its slot 14.7 minutes into the spec group, when the ring bench at ff ended (signoff starts the benches
in the order of their rows), and its 17.3 minutes on 2 threads ended the spec group 8.4 minutes after the last lane.
The same design run by `python3 flow/run_flow.py` with 8 threads on the idle machine gave the same five figures and
5115 cells in 9.1 minutes, so the script now sets NUM_CORES to every core of the machine and runs the flow niced by
10, so that it takes only what the lane benches leave. Left to itself the flow counts its cores with nproc, which
follows the OMP_NUM_THREADS of 1 that signoff gives each bench, and a first CI run with that setting routed on one
thread, so it was stopped. Under signoff the script runs ORFS in orfs/ inside the run's own folder ($SIGNOFF_DIR), so two runs with different --out folders never share a work area. Run by hand it still uses build/flow.

In attempt 5 the worst setup path at the slow corner runs in the integral path on clk_ctrl, from the down votes of the pair (u_votes.loss) to the coarse code, with 14 ps to spare at 4.444 ns. It held 0.31 ns at 5 ns, so this path, not the line tests, sets the ring's ceiling. At the fast corner the worst setup figure is the 1.5 ns bound of the DAC outputs. The worst hold at both corners is from edge[9] into u_votes.last_edge, with a minimum input delay of 0. Attempt 4 met every row with 47 ps more setup slack and 1162 more cells, and the difference in slack lies within what placement alone moves, as the worst path does not pass through the monitor in either attempt.

## Limits of the figures

- The platform's extraction rules hold one typical stack, so both corners are timed on the same SPEF, with no maximum or minimum RC.
- route_violations counts the detailed router's DRC errors and antenna nets. KLayout's DRC and LVS were not run.
- The detailed router took 12 to 13.5 of the 18 to 21 minutes on 2 threads at 800 MHz. At 900 MHz the routed block has 5454 cells besides fill, 694 of them flops.
- The logic bench was run on the RTL of attempt 5 (`signoff sim signoff/tatrec.toml logic --out build/ctrl-logic`, 32 cases, 0 failures).
