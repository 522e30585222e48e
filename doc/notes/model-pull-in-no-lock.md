# Model: pull-in figure of a loop that never locks

## What was seen

With the extracted slice, the planted fault clocking_pump_buses_swapped (pump wired backwards) was run by
`signoff run signoff/tatrec.toml --only faults` on this machine. At ss the model bench stopped with an IndexError
in model/figures.py, pull_in_bits, instead of printing a lock time that fails its row. A crash does not count as a
caught fault.

## Cause

pull_in_bits takes the first bit at which the phase comes within a band of where it settles. With the pump
reversed the phase at ss swung about its mean and never entered the band, so the list of bits inside it was empty
and its first element did not exist. On the schematic slice the faulted phase did enter the band: earlier CI runs caught the same fault without this
error.

## Fix

A phase that never comes within the band gives the run's length in bits, which the docstring states, and
tests/test_model_figures.py checks it with a phase that swings 0.3 UI either side of its mean. In the clean-clone
.ci/run of 38e6740 the pump fault was caught (faults 3 of 3).
