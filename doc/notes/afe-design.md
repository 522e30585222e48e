# Analog front end

The front end is the termination, the bias cell and two identical CTLE stages in series, put together in spice/tatrec_afe.sp. The link is DC-coupled, so the first stage sees the line common mode (0.8 V nominal, 0.7 to 0.9 V accepted). The CTLE loads are sized so that the first stage output sits near the same level and drives the second stage directly. Both stages share boost0 and boost1 and take their tail bias from vbn, which is the only bias the CTLE uses.

| Port | Direction | Description |
|---|---|---|
| rxp, rxn | in | line after the pads, terminated here |
| boost0, boost1 | in | CTLE boost code, CMOS levels, shared by both stages |
| cal_zero | in | high ties both CTLE gates to the termination's centre tap for offset calibration |
| outp, outn | out | second stage output to the five slices |
| iref_dac | out | drain that sinks the DAC reference current |
| vdd, vss | supply | 1.2 V |

Wire loads in the upper level are plain capacitors. We assume 50 um from the termination's series gates to the first stage, 100 um between the stages and 200 um from the second stage to the slices, all at 0.2 fF/um, so 10 fF, 20 fF and 40 fF per leg.

## Termination

Each 50 ohm leg is one rppd of w = 4 um and l = 0.5 um, which is the minimum length. An rppd has about 70 ohm um of end contact resistance per device, with a negative temperature coefficient and no process corner, while the sheet resistance moves by 10 % with the corner and rises at 110 C. At minimum length the contacts are about a third of each leg, so they cancel part of the sheet spread. A leg made of sheet alone would spread by about 11 % either way at ss and ff.

The centre tap is decoupled to vss by 5.4 pF of cap_cmim (four 30 um x 30 um units). With the 25 ohm of the two legs in parallel, the centre tap holds the common mode above about 1.2 GHz. A corner near 100 MHz would need about 64 pF (some 42 000 um2 of MIM), which we did not spend.

The cell also holds the calibration zero. Series gates pass the pads to the first stage, and shunt gates tie its gates to the centre tap while cal_zero is high (see the note "Calibration zero in the termination").

## Bias

The cell holds two references.

The DAC reference is a current-mode bandgap over rppd. Two PMOS branches of 4.8 uA each feed a substrate PNP and, through R1, eight of them, and each node has its own rppd to ground, so a branch carries Vbe/R2 + dVbe/R1 and goes as 1/R of rppd alone. An NMOS pair at the two Vbe nodes holds them equal through the PMOS gate line, and its tail comes from the CTLE tail reference. The pair is 9 fingers against 8, so that the state with both branches on their resistors alone is not an operating point at nominal. MP6 copies 4.25 branches into a cascoded NMOS mirror, which sinks iref_dac (22.1 uA at tt, 18.9 to 25.5 uA over the nine corners) from the IDAC diode. The choice against a range setting, and the failures on the way, are in the note "DAC reference from a bandgap".

The start-up compares vbe_one with the Vbe of a third PNP (Q3, eight emitters at an eighth of a branch). While Q1 carries less than 1/64 of its branch, start is high and M7 pulls the PMOS gate line down. Once Q1 conducts, start falls to 0 V and M7 is off. Sensing the output instead let about one mismatch sample in five stop with both PNPs off (see the note "DAC reference start-up").

The CTLE tail reference is R4, a 72 um x 1 um rppd from vdd into M8, a diode of one tail unit (20 um / 1 um). It carries about 48 uA at tt, and each tail copies it 19 times. The tail current is then close to (vdd - vgs) / R4, so the drop across an rppd load scales with the ratio of two rppd and follows neither the resistor corner nor the mobility. The first lane took vbn from the constant-gm core, whose current grows as the resistors fall and the devices slow down when hot. At the crossed corners (ff and ss with bcs resistors at 1.14 V and 110 C) that pulled the first stage output down to 0.60 V and pushed both stages out of saturation (see the note "CTLE common mode at the crossed corners").

## CTLE

Each stage is an NMOS pair (100 um / 0.2 um, ten fingers) with 400 ohm rppd loads (8 um x 11.8 um) and split tails, one per side, of 19 units of 20 um / 1 um (about 0.92 mA each). The pair length and the load and tail areas were chosen for the output offset (see the note "CTLE output offset"). The degeneration between the two sources is a 741 ohm rppd in parallel with two switched MIM segments. A segment is a MIM from each source to its own switch node, with an NMOS switch (12 um, about 50 ohm on) between the two switch nodes. The boost0 segment uses 16.5 um x 16.5 um per side (about 0.2 pF in series), and the boost1 segment is twice that, so code 3 gives the most peaking.

Each switch node is bled to vss by a 16.5 kohm rhigh. Without it the nodes float up through leakage and the switches stay off (see the note "CTLE boost switches left floating"). The bleed corners are between 10 and 20 MHz and leave the equalizer response alone.

The drain capacitance of the wide tails adds a fixed share of degeneration capacitance, so boost code 0 now gives about 2 dB of peaking over both stages.

## Results

The figures below are from the schematic, with spice/ctle.sp run as

    signoff sim signoff/tatrec.toml ctle --corner tt,ss,ff

The bench drives the front end differentially at the vcm parameter (0.8 V) through 50 ohm per leg. Each output carries 80 fF standing for ten sampler inputs at 8 fF, and iref_dac is held at vdd - 0.5 V. Gain is taken from rxp/rxn to outp/outn over both stages, and peaking is the gain at 1.25 GHz minus the gain at 1 MHz. Stage 1 peaking is taken from rxp/rxn to midp/midn with stage 2 in place.

| Figure | tt | ss | ff |
|---|---|---|---|
| term_ohm | 99.8 | 104.7 | 94.5 |
| iref_dac_ua | 20.0 | 22.2 | 20.6 |
| afe_power_mw | 4.52 | 3.61 | 5.83 |
| ctle_dc_gain_db | -3.22 | -4.19 | -2.60 |
| ctle_peak_db (boost 3) | 14.7 | 14.5 | 14.1 |
| ctle_stage1_peak_db (boost 3) | 7.0 | 6.7 | 6.8 |
| ctle_peak_boost2_db | 12.3 | 12.5 | 11.3 |
| ctle_peak_boost1_db | 8.3 | 9.0 | 7.2 |
| ctle_peak_boost0_db | 2.0 | 2.4 | 1.6 |
| ctle_peak_ghz (boost 3) | 1.39 | 1.16 | 1.65 |
| ctle_mid_cm_v | 0.841 | 0.801 | 0.866 |
| ctle_out_cm_v | 0.834 | 0.801 | 0.855 |
| ctle_tail1_vds_v | 0.326 | 0.328 | 0.339 |
| ctle_tail2_vds_v | 0.360 | 0.329 | 0.394 |

Per stage this is 7.1 to 7.4 dB of peaking at boost 3 from the two-stage figure, and 6.7 to 7.0 dB for stage 1 alone. At tt the bias takes 0.081 mW from vdd, and the 20 uA it sinks at iref_dac adds 0.024 mW in the IDAC. Each CTLE stage takes 2.22 mW at tt.

A scratch eye deck on the same netlists (the channel model behind the bench driver with 381 bits of PRBS7 at boost 3, 120 fF on each output, inner eye over 227 bits at the best of 40 phases) gives 231, 231 and 237 mV at tt, ss and ff. The lane bench measures the eye that the specification's row judges.

## Input common mode

`make ctle-common-mode` runs the same bench at 0.7, 0.8 and 0.9 V at tt, ss and ff and records the printed figures in doc/runs/ctle_common_mode.txt.

| Corner | Input CM | ctle_peak_db | ctle_dc_gain_db | ctle_mid_cm_v | ctle_out_cm_v | ctle_tail1_vds_v | ctle_tail2_vds_v |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | 14.7 | -3.13 | 0.857 | 0.832 | 0.244 | 0.373 |
| tt | 0.9 V | 14.8 | -3.31 | 0.825 | 0.837 | 0.409 | 0.347 |
| ss | 0.7 V | 14.4 | -4.07 | 0.816 | 0.799 | 0.247 | 0.341 |
| ss | 0.9 V | 14.5 | -4.30 | 0.788 | 0.803 | 0.409 | 0.319 |
| ff | 0.7 V | 14.1 | -2.52 | 0.885 | 0.852 | 0.256 | 0.409 |
| ff | 0.9 V | 14.2 | -2.69 | 0.849 | 0.858 | 0.422 | 0.380 |

The second stage output moves by at most 6 mV over the input range, because the first stage output moves against the line and the second stage follows it back.

## Headroom

The margin is the drain-source voltage minus the saturation voltage that the device model reports, from operating points of the whole front end (scratch decks on the same netlists). Every pair device keeps at least 0.2 V at the locked corners.

| Corner | Input CM | Stage 1 tail | Stage 2 tail |
|---|---|---|---|
| tt | 0.7 V | 91 mV | 220 mV |
| tt | 0.9 V | 255 mV | 194 mV |
| ss | 0.7 V | 61 mV | 155 mV |
| ss | 0.8 V | 143 mV | 144 mV |
| ss | 0.9 V | 224 mV | 133 mV |
| ff | 0.7 V | 118 mV | 271 mV |
| ff | 0.9 V | 284 mV | 242 mV |

The first lane ran its second stage tails up to 61 mV into the linear region at ss. The resistor tail reference keeps every tail saturated at every locked and crossed corner (doc/crossed-corners.md).

## Start-up

The bias bench (spice/bias.sp) ramps the supply of the cell from 0 V over 100 us and over 1 ns, into a copy of the DAC's reference diode, and prints the lower of the two currents (start_ua), which the row bias_start holds at 15 uA or more in every one of 30 mismatch samples at tt, ss_cold and ff_hot. Every sample lands within 0.0005 % of its operating point, and so do the nine corners (see the note "DAC reference start-up" for the runs, schematic). vbn needs no start-up, since R4 feeds it from the supply, and the bandgap's amplifier and the start-up's comparator take their tails from it.

## Offset

The output offset bench gives 2.52 mV sigma at tt (see the note "CTLE output offset").

    signoff sim signoff/tatrec.toml ctle_offset --corner tt --samples 30

## Not run

- No transient or eye bench of the front end alone is part of signoff. The eye is judged in the lane bench, and the scratch eye figures above only compare sizes.
- The headroom runs are scratch decks on the same netlists, not signoff benches.
- Noise and supply rejection were not simulated. The tail current now follows vdd (vdd - vgs is about 0.9 V, so about 1.1 % per 10 mV), which moves the output common mode but not the differential signal to first order.
