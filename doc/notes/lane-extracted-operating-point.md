# Lane: operating point with the extracted slices

## What was seen

With the slice's layout key set, `signoff sim signoff/tatrec.toml lane --corner tt` finished its block runs and the
model, then stopped in the lane deck: gmin stepping, source stepping and the transient operating point all
failed, and ngspice printed nan on every node.

## Cause

Three things were found, in scratch copies of the lane deck that ran only the operating point.

- The pair strips then ended in dummy transistors with every terminal on vss. The extraction gave one of them the
  whole vss diffusion of the slice as its source (as = 34 um2, ps = 343 um). Floating dummy poly, tried next, left
  a node with only capacitors on it. The strips now end in the tail device's fingers, with no dummies.
- The driver idled at its common mode until the first bit, so every sampler whose clock was high in the operating
  point held a balanced input, at the balance point of its latch.
- Even so, whether the operating point converged changed with the order of the netlist's elements (removing the
  slice's capacitors alone made it converge), so the solution was only marginally reachable.

## Fix

The lane deck parks the driver at the first bit's level until the data starts (stimulus.leg_points, parked), and
sets rshunt to 1 Gohm, which puts about 1 nA on each node (0.1 mV a cycle on a 10 fF dynamic node, a few uW over
the lane). Of six option sets tried on the failing deck (none, KLU, pivrel 1e-2, gmin 1e-10, rshunt 1e9, and
rshunt with gear and gmin), only the two with rshunt converged; 1e12 did not.
