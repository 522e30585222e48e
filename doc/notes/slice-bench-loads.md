# Slice: bench loads and clock edges

## What was seen

The detector and sampler benches load the d and db ports with a model of the previous slice's input gates (neighbour_load). That model still held the gates of the slice before the valid gates changed, a 4u/1u valid gate and a 2u/1u inverter (8 um of gate in all). The slice itself had presented 11.3 um on dnx and dbx since the change (next_valid port devices 4u/2u, next inverter 2u/1u, next_low 2u/0.3u), so every delay and power figure of the port drivers was slightly optimistic.

The clock driver of both benches gave a 10 to 90 % rise of 54 ps at ss, 43 ps at tt and 35 ps at ff on the sampler clocks, while the lane's phase buffers are designed for edges of 30 to 50 ps.

## Cause

The benches carry their own copy of the neighbour's gates, and it was not changed with the slice.

## Fix

- neighbour_load now mirrors the slice's current gates on dnx and dbx: next_valid port devices 6u/2u, next inverter 4u/1u, next_low 3u/0.3u (16.3 um). It must change whenever those gates do.
- The clock driver went from 6u/3u to 7u/3.5u, which gives 49 ps at ss, 38 ps at tt and 32 ps at ff, the slow end of the buffers' range at each corner. On the sampler bench at ss this moved t_cq by 1.4 ps at 20 mV and 2.5 ps at 6 mV, so the edge is not what limits t_cq.
