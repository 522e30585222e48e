# Controller: integral path too deep for 800 MHz

## What was seen

A scratch timing check of the first RTL (Yosys `synth` mapped to the kit's slow library at 1.08 V and 125 C, then OpenROAD `repair_design` and `repair_timing` with no placement, ideal clocks, 5 % derate, clk_word at 2.5 ns and clk_ctrl at 5 ns) left -0.28 ns on the integral path and -0.21 ns in the fine preset divider. A first attempt to flatten the vote sum made the integral path worse, at -0.58 ns.

## Cause

- The step decision summed the held count, the net votes of the first word and four vote counts of the second word, then compared the sum with the threshold. That is seven operands, a carry chain and a comparison in one clk_ctrl cycle.
- Yosys merged the increment and decrement of the codes into one adder behind a multiplexer (opt_share), so an adder sat after the late step decision.
- The preset divider compared and subtracted 23-bit values in one cycle.

Moving more of the count into the clk_ctrl stage ahead was not possible, because that stage reads clk_word registers and has only 2.5 ns. A third clk_ctrl stage would have added 8 ns and taken the vote-to-DAC delay past 32 ns.

## Fix

- The vote path pairs its words one word later than the gearbox. The first word of a vote pair then has three clk_word stages (decode, count, sum) and the second two (decode, count) before clk_ctrl, so the clk_ctrl stage ahead adds only three small numbers for the up votes and three for the down votes. The step decision sees four operands.
- The code candidates depend on the present codes alone. Coarse moves by a delta that is known early, and the fine candidates are written as tables of the fine code, so synthesis finds no adders to merge and the late decision only selects.
- Products and quotient of the preset are formed one bit a cycle with adders of at most 18 bits.

The same check then gave +0.63 ns on the integral path. The span test of lock qualification (controller-fine-qualify.md) came in at +0.27 ns and now reads the codes one cycle late. On the final RTL the worst clk_ctrl path, in the preset divider, has +0.53 ns, and the worst vote delay is 30.47 ns (case_vote_latency). The check is no substitute for the flow, which was not run here.
