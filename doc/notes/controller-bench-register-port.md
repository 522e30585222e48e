# Controller bench: register port timing

## What was seen

In the first full run of the logic bench, case_registers read every register as the value of the one before it, and case_prbs_errors read 10561 errors for 41 injected, then the same count after a clear.

## Cause

Both were faults of the harness, not of the RTL. The harness drives the register port 0.3 ns after a word edge and read reg_rdata two words later. When the port changed just after a clk_ctrl rising edge, the only edge in those two words was a falling one, so the data belonged to the address before. The error count of 10561 is 41 read as the high byte with the previous register as the low byte. After the clear, the read came on the same clk_ctrl edge at which the count was cleared, so it still saw the old count.

## Fix

A read now waits three words, so a clk_ctrl rising edge always follows the address, and a write waits two more words after its enable falls, so that what it starts has taken effect. case_registers then passes and case_prbs_errors counts 41 of 41.
