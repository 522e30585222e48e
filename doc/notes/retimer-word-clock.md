# Retimer word clock too late for the output bank

## What was seen

The first run of spice/retimer.sp at tt on the schematic counted no bit errors over 26 words, but the capture windows were poor:

| Figure | First sizes |
|---|---|
| retimer_hold_ps | 248 |
| retimer_clk_to_out_ps | 591 |

The short hold was at the output bank, on the four sources that the first version left on ph4 (d0, e0, d3 and e3). Those on ph5 had 444 ps. The word clock inside the retimer rose about 460 ps after clk_word, and clk_word itself had 200 ps edges.

## Cause

The word-clock inverters (1.6 um / 0.8 um and 3 um / 1.5 um) and the divider's output stage (2 um / 1 um) were too weak for their loads. The output bank alone has 20 TSPC clock inputs (50 um of gate) and a 30 fF wire estimate, an estimated 130 fF in all. With the word clock late by that much, sources changing on ph4 came within 250 ps of the next output-bank edge.

## Fix

- The retimer's word-clock inverters were raised to 4 um / 2 um and 8 um / 4 um, and the divider's output stage to 4 um / 2 um. The buffered word clock now follows ph0 by about 390 ps at tt, 540 ps at ss and 290 ps at ff.
- The final sources were moved one phase later, from ph4 to ph6 onto ph5 to ph7, so that they change about 1 ns before the buffered word clock at every corner. This needed a second capture for d3 (ph3 then ph7), which adds one flop.

After the fix the same bench at tt gave retimer_hold_ps = 544 and retimer_clk_to_out_ps = 320, with no bit errors.
