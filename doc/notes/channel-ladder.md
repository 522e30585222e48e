# Channel ladder

The bench channel `tatrec_channel` (spice/tatrec_channel.sp) stands for 30 cm of differential board and flex trace between the bench driver and the lane's rxp/rxn. It is written by spice/channel_gen.py, which holds the line's per-unit-length values as constants and fits the ladder to them with numpy. The netlist must not be edited by hand. After a change of constants, rerun `python3 spice/channel_gen.py`, and tests/test_channel.py fails if the file and the generator disagree.

## Model

Each leg is modelled in odd mode as a 50 ohm line to ground, and the two legs are not coupled. The differential loss is therefore the single-ended loss of one leg between 50 ohm terminations, and the common mode sees the same channel.

| Constant | Value |
|---|---|
| length | 0.30 m |
| delay | 6.6 ns/m (1.98 ns in total) |
| DC resistance | 20 ohm/m |
| skin resistance | 411 ohm/m at 1 GHz, rising as sqrt(f) |
| loss tangent | 0.02 |
| pad and ESD | 200 fF on every pin at both ends |

The loss that the ladder is fitted to is the low-loss form R/(2 Z0) + G Z0/2. At 1.25 GHz this is 12.0 dB of skin loss, 1.35 dB of dielectric loss and 0.5 dB of DC resistance. The skin constant was set so that the whole channel, pads included, comes to 14.0 dB at 1.25 GHz. A distributed line with the same constants comes out about 1 dB lower at 1.25 GHz, because the skin reactance and R/ωL of 0.17 are not small there. The constants are therefore effective values for this model rather than a trace geometry.

A leg is a ladder of three sections followed by a lossless T line (`Tdelay`, rel=10) that carries the full 1.98 ns. Every section holds, in series, a DC resistor and five parallel R-L pairs with corners at 5 MHz, 30 MHz, 200 MHz, 1.2 GHz and 8 GHz. Each pair has a series R-C twin in shunt whose admittance is the pair's impedance divided by (50 ohm)^2. Skin and dielectric loss are therefore split evenly between series and shunt, every section is matched to 50 ohm, and the ladder needs no L or C of its own. The DC resistance sits in series only, because a DC path to ground would pull down the line's 0.8 V common mode. The fit is a least-squares fit of the branch resistances over 1 MHz to 20 GHz, corrected a few times against the ladder's own response. The phase follows from the ladder, which is minimum phase, so the pulse response is causal.

A leg has 38 internal nodes and 15 inductors, plus the T line's own internal nodes.

## Literal skin and dielectric split

We first put skin branches only in series and dielectric branches only in shunt, with part of the line's L and C in the ladder and the rest of the delay in the T line. A numpy cascade of three such sections, with the exact R(f) and G(f) in place of branches, gave the following losses against a distributed line with the same R, L, G and C (no pads).

| Ladder | 100 MHz | 1.25 GHz | 2.5 GHz |
|---|---|---|---|
| distributed line | 3.24 dB | 12.93 dB | 19.28 dB |
| no L or C in the ladder | 3.78 dB | 11.72 dB | 17.05 dB |
| 10 % of L and C in the ladder | 3.70 dB | 11.42 dB | 23.12 dB |
| 25 % of L and C in the ladder | 3.61 dB | 20.37 dB | 54.06 dB |

Without its L and C the ladder is far from 50 ohm, because sqrt(R/G) is about 150 ohm at 1.25 GHz. With a share of L and C, three sections resonate well below 2.5 GHz. Enough sections to push that resonance out would cost several hundred nodes per leg. The matched twin branches remove both problems, and that is the form used.

## Results

The figures below come from ngspice on the generated netlist, with a 100 ohm differential source and load. The channel holds no devices, so it is the same at every corner.

| Figure | Value |
|---|---|
| SDD21 loss at 1.25 GHz | 14.00 dB |
| loss at DC (1 Hz) | 0.51 dB |
| loss at 100 MHz, 625 MHz, 2.5 GHz, 5 GHz | 3.91, 9.57, 20.28, 30.38 dB |
| lossless delay | 1.98 ns |
| pulse response peak, 400 ps pulse with 60 ps edges | 0.191 V per volt of open-circuit drive (0.5 V without loss), 2.20 ns after the pulse centre |
| cursors at 1 UI spacing, h-1 / h1 / h2 / h3 | 0.005 / 0.072 / 0.035 / 0.022 V per volt |
| transient pulse response against the FFT of the .ac S21 | 0.015 % of peak, largest error (2 ps step) |
| 300 ns transient with the PRBS7 driver and a 100 ohm termination | 1.1 s CPU, 62264 time points at a 5 ps step |

The loss rises monotonically from 100 MHz to 2.5 GHz. Above about 10 GHz it rises more slowly than a real line, because the highest branch corner is at 8 GHz. The channel is already more than 40 dB down there. With the step left free (50 ps requested), rel=10 on the T line cut a 300 ns run from 13883 to 8366 time points against the default.

These are the project's own channel figures, and no compliance with a standard is claimed.
