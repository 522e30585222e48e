# Controller

The controller is not built yet. This page holds the rules that it must keep, beyond those of the plan, so that they
are not lost before the logic is written.

## Lock loss on a dead line

When the transmitter stops, the termination holds the line at 0 V differential and every sampler decides on its own
offset. The five data samplers then rarely agree, so a word such as 1,1,0,0,0 repeats every ring cycle with every edge
sample at 1. Such words hold transitions and the votes of different slices cancel, so neither the transition test nor
the recentring count drops lock.

- A word counts as idle when it has no transitions, or when more than three quarters of its samples equal the samples
  five UI earlier (a ring-cycle repeat).
- Lock drops after 256 consecutive idle words, in FINE and in LOCKED.
- The logic bench gets a case on the model with separate, mixed sampler offsets and a stopped transmitter, which must
  drop lock and request training.
