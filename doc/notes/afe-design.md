# Analog front end

The front end is the termination, the bias cell and two identical CTLE stages in series, put together in spice/tatrec_afe.sp. The link is DC-coupled, so the first stage sees the line common mode (0.8 V nominal, 0.7 to 0.9 V accepted). The CTLE loads are sized so that the first stage output sits near the same level and drives the second stage directly. Both stages share boost0 and boost1 and take their tail bias from vbn, which is the only bias the CTLE uses.

| Port | Direction | Description |
|---|---|---|
| rxp, rxn | in | line after the pads, terminated here |
| boost0, boost1 | in | CTLE boost code, CMOS levels, shared by both stages |
| outp, outn | out | second stage output to the five slices |
| iref_dac | out | drain that sinks the DAC reference current |
| vdd, vss | supply | 1.2 V |

Wire loads in the upper level are plain capacitors. We assume 100 um between the stages and 200 um from the second stage to the slices, both at 0.2 fF/um, so 20 fF and 40 fF per leg.

## Termination

Each 50 ohm leg is one rppd of w = 4 um and l = 0.5 um, which is the minimum length. An rppd has about 70 ohm um of end contact resistance per device, with a negative temperature coefficient and no process corner, while the sheet resistance moves by 10 % with the corner and rises at 110 C. At minimum length the contacts are about a third of each leg, so they cancel part of the sheet spread. A leg made of sheet alone would spread by about 11 % either way at ss and ff.

The centre tap is decoupled to vss by 5.4 pF of cap_cmim (four 30 um x 30 um units). With the 25 ohm of the two legs in parallel, the centre tap holds the common mode above about 1.2 GHz. A corner near 100 MHz would need about 64 pF (some 42 000 um2 of MIM), which we did not spend.

## Bias

The core is a constant-gm cell. M1 is one NMOS unit (2 um / 2 um) and M2 is four units with a 12.4 kohm rppd in its source. The PMOS mirror M3 and M4 (4 um / 2 um) closes the loop, and each branch carries about 10 uA. Long devices keep the mirrors accurate when iref_dac sits at vdd - 0.5 V while the core diode sits near 0.45 V.

The outputs are:
- vbn, the gate of M9 (10 um / 0.5 um), fed with five PMOS core units (about 48 uA). The CTLE tails are 20 copies of M9 each.
- iref_dac, the drain of M10, two NMOS core units, which sink 20 uA at tt from the IDAC diode.

The start-up uses a weak PMOS pull-up (M5, 0.15 um / 10 um, 0.58 uA once running) on the start node. While core_n is low, start is high and M7 pulls core_p down, which turns the PMOS mirror on. Once the core runs, M6 pulls start to within 11 mV of vss and M7 is off.

## CTLE

Each stage is an NMOS pair (70 um / 0.13 um, seven fingers) with 400 ohm rppd loads (4 um x 5.9 um) and split tails, one per side, of 20 vbn units (about 0.9 mA each). The degeneration between the two sources is a 741 ohm rppd in parallel with two switched MIM segments. A segment is a MIM from each source to its own switch node, with an NMOS switch (12 um, about 50 ohm on) between the two switch nodes. The boost0 segment uses 18 um x 18 um per side (245 fF in series), and the boost1 segment is twice that, so code 3 gives the most peaking.

Each switch node is bled to vss by a 16.5 kohm rhigh. Without it the nodes float up through leakage and the switches stay off (see the note "CTLE boost switches left floating"). The bleed corners are between 10 and 20 MHz and leave the equalizer response alone.

## Results

Schematic figures from spice/ctle.sp, run with `signoff sim build/cfg/afe.toml ctle --corner C`. The bench drives the front end differentially at 0.8 V through 50 ohm per leg. Each output carries 80 fF standing for ten sampler inputs at 8 fF, and iref_dac is held at vdd - 0.5 V. Gain is taken from rxp/rxn to outp/outn over both stages, and peaking is the gain at 1.25 GHz minus the gain at 1 MHz.

| Figure | tt | ss | ff |
|---|---|---|---|
| term_ohm | 99.8 | 104.7 | 94.5 |
| iref_dac_ua | 20.0 | 22.2 | 20.6 |
| afe_power_mw | 4.41 | 4.42 | 4.90 |
| ctle_dc_gain_db | -2.48 | -0.13 | -2.65 |
| ctle_peak_db (boost 3) | 15.2 | 13.6 | 14.4 |
| ctle_peak_boost2_db | 12.4 | 11.3 | 11.3 |
| ctle_peak_boost1_db | 7.6 | 7.0 | 6.5 |
| ctle_peak_boost0_db | 0.08 | -0.17 | 0.10 |
| ctle_peak_ghz (boost 3) | 1.53 | 1.37 | 1.74 |
| ctle_mid_cm_v | 0.844 | 0.700 | 0.929 |
| ctle_out_cm_v | 0.835 | 0.737 | 0.904 |

Per stage this is 6.8 to 7.6 dB of peaking at boost 3, with a DC gain of -1.3 to -0.1 dB. At tt the bias takes 0.081 mW from vdd, and the 20 uA it sinks at iref_dac adds 0.024 mW in the IDAC. Each CTLE stage takes 2.16 mW.

## Headroom

The tail margin is the tail drain voltage minus its saturation voltage, from an operating point of the whole front end at each corner and input common mode. The pair margins are at least 0.17 V everywhere.

| Corner | Input CM | Stage 1 tail | Stage 2 tail |
|---|---|---|---|
| tt | 0.7 V | 20 mV | 156 mV |
| tt | 0.9 V | 182 mV | 120 mV |
| ss | 0.7 V | -43 mV | -16 mV |
| ss | 0.8 V | 33 mV | -43 mV |
| ss | 0.9 V | 112 mV | -61 mV |
| ff | 0.7 V | 64 mV | 269 mV |
| ff | 0.9 V | 229 mV | 236 mV |

At ss the constant-gm bias raises the tail current when hot, and the load drop grows while vdd is 1.14 V. The first stage output then falls to 0.70 V and the second stage tails run up to 61 mV into the linear region. Their current stays between 0.87 and 1.05 mA, and the ss column of the results already includes this.

## Start-up

The supply was ramped from 0 V with iref_dac ramped alongside to vdd - 0.5 V. The time is taken when vbn first crosses 0.3 V, and every case settles to the operating point.

| Corner | 1 us ramp | 10 ns ramp | Forced zero state |
|---|---|---|---|
| tt | 0.67 us | 86 ns | 74 ns |
| ss | 0.73 us | 112 ns | 100 ns |
| ff | 0.61 us | 80 ns | 68 ns |

The forced case starts at full supply with core_n, vbn and start at 0 V and core_p at the supply. With M7 removed the same case still leaves zero current, but only after 0.47 to 1.0 us through model leakage, which we do not rely on.

## Offset

Thirty fixed-seed runs with MOS and resistor mismatch give 5.4 mV sigma at the second stage output at tt (see the note "CTLE output offset").

## Not run

- No transient or eye bench of the front end alone. The eye is judged in the lane bench.
- The start-up, headroom and offset runs are scratch decks on the same netlists, not signoff benches.
- Noise and supply rejection were not simulated.
- The 0.7 V and 0.9 V input common modes were checked at the operating point only, not in ac.
