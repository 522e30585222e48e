# Calibration zero in the termination

tatrec_term now holds the input zero that the sampler offset calibration needs, beside the 100 ohm termination. The link is DC-coupled and the line may carry the training pattern while the controller calibrates, so the zero is made at the CTLE gates and does not rely on an idle line.

A transmission gate sits in series from each pad node to its CTLE gate, and a second one from each CTLE gate to the termination's centre tap. With cal_zero low the series gates are on and the shunt gates are off. With cal_zero high the series gates open and both CTLE gates are tied to the centre tap, which sits at the line's common mode, so the CTLE sees zero input at its working common mode whatever the line carries. Two inverters inside the cell make the gate lines (zero_b and zero). Each gate line drives the p and n sides together, so the differential signal that couples into it through the overlap capacitance cancels.

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | pad nodes, terminated here |
| outp, outn | out | gates of the first CTLE stage |
| cal_zero | in | high opens the series gates and ties outp and outn to the centre tap |
| vdd, vss | supply | 1.2 V |

tatrec_afe takes cal_zero after boost1. The CTLE, offset and step decks hold it low, and so does tatrec_lane until the lane gets its own port.

## Sizes

| Device | Size (w / l) | Reason |
|---|---|---|
| series PMOS (M2, M4) | 160 um / 0.13 um, 16 fingers | carries the signal at ss_cold with the line at 0.7 V |
| series NMOS (M1, M3) | 10 um / 0.13 um, 2 fingers | barely on at ss_cold and 0.7 V, where more width adds more load than it conducts |
| shunt NMOS (M5, M7) | 4 um / 0.13 um | with the PMOS, settles the zero in under 3 ns |
| shunt PMOS (M6, M8) | 8 um / 0.13 um | as above |
| first inverter (M9, M10) | 4 um and 2 um | drives zero_b and the second inverter |
| second inverter (M11, M12) | 12 um and 6 um | drives the 320 um of series PMOS gate |

Every PMOS body is at vdd. A body tied to the pad side would conduct better, but it puts the n-well capacitance on the pad, and the kit's device model does not include it.

The CTLE input is about 190 fF a side, so the loss of the series gates is set by their on resistance against that load and by their own capacitance. At ss_cold with the line at 0.7 V the NMOS sees only 0.44 V of gate drive and the PMOS does nearly all of the work. We held the gates to the budget of 0.5 dB at 1.25 GHz there and did not need a bootstrapped gate.

The upper level has a new wire estimate of 10 fF a side (50 um at 0.2 fF/um) from the series gates to stage 1.

## Bench figures

The CTLE bench (spice/ctle.sp) prints four new figures.

| Figure | What it measures |
|---|---|
| zero_gate_loss_db | gain from the pad to the CTLE output at 1.25 GHz and top boost, with the series gates bypassed by a 1 mohm bench resistor, minus the same with the gates |
| zero_gate_line_loss_db | the same from the line driver's open-circuit voltage, which adds the gates' load on the pad |
| zero_leak_mv | peak differential between the CTLE gates in zero mode over one pattern period, from 8 ns after cal_zero rises |
| zero_settle_ns | time from cal_zero rising until the differential between the CTLE gates stays below 0.2 mV |

The bench now has 200 fF of pad on each input, as the channel model has. The zero transient drives the training pattern (five ones and five zeros at 2.5 Gb/s, 0.3 V a leg open circuit through 50 ohm, 60 ps edges) and raises cal_zero through 200 ohm at 1 ns. The deck runs in about 5 s a corner.

We hold the design to the line figure, which is the larger one. The pad figure leaves out the real part that the series gates add to the pad's load. The line figure is also the nearer of the two to the losses that the design review gives for the same gate sizes (finding 24).

### Runs

All figures are from the schematic, at top boost.

    signoff sim signoff/tatrec.toml ctle --corner tt,ss,ff -j 2 --out build/runs/ctle_zero_pvt
    signoff sim benches/crossed.toml ctle --corner ss_cold,ff_hot --at vcm=0.7,0.8 -j 2 --out build/runs/ctle_zero_crossed
    signoff sim benches/crossed.toml ctle --corner ss_cold,ff_hot --at vcm=0.9 -j 2 --out build/runs/ctle_zero_crossed_09

The figures before the change come from the same commands on the netlists without the gates (out folders ctle_base_pvt and ctle_base_crossed). The tt, ss and ff rows have the line at 0.8 V.

| Corner | Line (V) | zero_gate_loss_db | zero_gate_line_loss_db | zero_leak_mv | zero_settle_ns |
|---|---|---|---|---|---|
| tt | 0.8 | 0.007 | 0.063 | 0.0096 | 2.05 |
| ss | 0.8 | 0.042 | 0.107 | 0.0098 | 2.07 |
| ff | 0.8 | -0.016 | 0.029 | 0.0094 | 1.72 |
| ss_cold | 0.7 | 0.217 | 0.359 | 0.0108 | 2.82 |
| ss_cold | 0.8 | 0.043 | 0.119 | 0.0100 | 2.56 |
| ss_cold | 0.9 | 0.013 | 0.064 | 0.0094 | 2.21 |
| ff_hot | 0.7 | 0.001 | 0.053 | 0.0095 | 1.57 |
| ff_hot | 0.8 | -0.006 | 0.033 | 0.0078 | 1.46 |
| ff_hot | 0.9 | -0.007 | 0.024 | 0.0153 | 1.42 |

The limits are 0.5 dB of loss at ss_cold with the line at 0.7 V and 0.2 mV of leak. The zero settles well within the 4 words (16 ns) that each calibration step waits.

The CTLE's own figures, without and with the gates:

| Corner | Line (V) | ctle_peak_db | ctle_dc_gain_db | gain at 1.25 GHz (dB) | ctle_peak_ghz | term_ohm |
|---|---|---|---|---|---|---|
| tt | 0.8 | 14.73 / 14.72 | -3.22 / -3.22 | 11.51 / 11.51 | 1.39 / 1.37 | 99.8 / 99.8 |
| ss | 0.8 | 14.45 / 14.41 | -4.19 / -4.19 | 10.26 / 10.22 | 1.16 / 1.14 | 104.7 / 104.7 |
| ff | 0.8 | 14.14 / 14.16 | -2.60 / -2.60 | 11.55 / 11.56 | 1.65 / 1.62 | 94.5 / 94.5 |
| ss_cold | 0.7 | 15.38 / 15.16 | -2.74 / -2.74 | 12.64 / 12.42 | 1.21 / 1.15 | 107.3 / 107.3 |
| ss_cold | 0.8 | 15.46 / 15.42 | -2.80 / -2.80 | 12.66 / 12.62 | 1.22 / 1.20 | 107.3 / 107.3 |
| ff_hot | 0.7 | 13.16 / 13.16 | -4.43 / -4.43 | 8.72 / 8.72 | 1.50 / 1.48 | 91.5 / 91.5 |
| ff_hot | 0.8 | 13.15 / 13.16 | -4.57 / -4.57 | 8.58 / 8.59 | 1.52 / 1.50 | 91.5 / 91.5 |

The gain at 1.25 GHz is the bench's hf3, from the pad to the second stage output. The DC gain and the termination do not move. The peaking loses 0.22 dB at ss_cold with the line at 0.7 V and at most 0.04 dB elsewhere.

The CTLE offset bench at tt with 30 mismatch samples gives 2.52 mV sigma against 2.73 mV before (out folders ctle_offset_zero and ctle_offset_base). The gates carry no DC current and add no offset of their own, but the new devices come first in the deck's element order, so every CTLE device now gets a different draw.

## Failures met

Both were found with a scratch sizing deck (not kept), a copy of the bench's loss and zero sections with the gate widths as parameters, run by ngspice at ss_cold with the line at 0.7 V (schematic, the final gate drivers and wire estimate). With the final sizes it gives the bench's figures to within 0.2 uV of leak.

- Series PMOS of 100 um lost 0.42 dB from the pad and 0.57 dB from the line. The NMOS does not help there. The fix is 160 um of PMOS, at 0.36 dB from the line. 250 um would give 0.26 dB.
- Shunt gates of 1 um and 2 um (NMOS and PMOS) took 7.7 ns to bring the gates within 0.2 mV and left 0.16 mV at 9 to 13 ns. The settling, not the coupling through the open series gates, set the leak. 2 um and 4 um took 4.0 ns, and the chosen 4 um and 8 um take 2.8 ns for 0.01 dB more loss. Once settled, every size leaves about 10 uV at each pattern edge.

## Not run

- The lane and model benches with the gates in place. The design review asks that the lane's rows hold with them.
- A mismatch run of the zero. The centre tap's common-mode ripple can reach the differential through a mismatch of the shunt gates, and the noiseless nominal deck does not show it.
- The extracted layout, as tatrec_term is not drawn.
- ctle_step.sp, which the model bench runs behind the channel with the extracted slice. It ran only by hand in ngspice at tt with the line at 0.8 V and the schematic slice, and step_settled_mv went from 161.35 to 161.33 mV.
