# The circuit fault for the model bench

## What was seen

The first circuit fault aimed at spec:lock_time swapped the gate of fine bit 5's inverter in the DAC onto fine bit
4, so that bit 5's current followed bit 4. On a copy of the project the model bench at tt (schematic block runs)
still locked in 9.36 us with 3 UIpp of jitter tolerance, against 9.33 us without the fault. The coarse search
started from fine 32, which the fault turned into an effective 0, picked coarse 69 instead of 67, and FINE settled
at fine 40, inside the run from 32 to 47 where the faulty DAC is still monotonic. The fault was real but the loop
worked round it.

## Cause

A DAC bit error moves the code at which the lane locks, and the search and the integral path absorb it unless the
lock point lands on the broken step. Lock time is the wrong row to catch such a fault at every corner.

## Fix

The fault is now the charge pump's UP and DN buses written in the wrong order at its instance in the clock
generator (tests/faults/clocking_pump_buses_swapped.patch). The model bench measures the pump with the ring running,
so both pump fractions come out negative, and the fit now accepts signed fractions instead of refusing them. With
the tt fit's fractions swapped and negated, the controller around the model never qualified lock in the 40 us run
(556 slips and 575 bit errors over the 2000-word hold), and tests/test_model_link.py holds the same case on the loop
model alone: the loop settles with the data samplers near the crossings.

In the clean-clone CI run of fbc8fae the planted fault never locked at tt, ss or ff (lock time 39.6 to 40.3 us of
the 40 us run, jitter tolerance 0), with pump fractions of -1.3 to -1.8 % measured on the faulty copy.
