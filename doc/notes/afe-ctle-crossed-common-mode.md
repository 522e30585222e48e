# CTLE common mode at the crossed corners

## What was seen

The CTLE bench on the first lane netlists (schematic, boost 3, 0.8 V line common mode) was run at the six crossed corners:

    signoff sim benches/crossed.toml ctle --corner ss_cold,ff_hot,tt_wcs,tt_bcs,ss_bcs,ff_wcs

At the two corners that put bcs resistors at 1.14 V and 110 C, the two-stage peaking fell below the 12 dB that the plan asks for.

| Corner | ctle_peak_db | ctle_dc_gain_db | ctle_mid_cm_v | ctle_out_cm_v | afe_power_mw |
|---|---|---|---|---|---|
| ff_hot | 10.26 | +1.00 | 0.597 | 0.688 | 6.32 |
| ss_bcs | 9.99 | +1.51 | 0.684 | 0.748 | 5.40 |
| tt | 15.2 | -2.48 | 0.844 | 0.835 | 4.41 |

Scratch operating points of the same netlists showed the cause. At ff_hot each tail carried 1.48 mA against 0.89 mA at tt, the second stage tails sat 79 mV below saturation, and the first stage pair kept only 97 mV. With a 0.9 V line the first pair went 9 mV into the linear region. ss_bcs was much the same, with the second stage tails 82 mV into the linear region. The other four crossings kept 12 dB or more.

## Cause

vbn came from the constant-gm core, whose current goes as 1/(mobility x R^2). The locked corners pair the hot case with wcs resistors and the cold case with bcs, so the two effects cancel there (the tail current stayed between 0.89 and 0.99 mA). At a crossing they add up. Low mobility when hot and low rppd both raise the current, and the drop across each 400 ohm load grows as 1/(mobility x R) while the supply is at 1.14 V. The first stage output then falls towards 0.6 V, which is also the second stage input, and both stages lose saturation.

## Fix

The tail reference is now an rppd (72 um x 1 um) from vdd into the tail unit diode, so the tail current is about (vdd - vgs) / R2 and the load drop goes with the ratio of two rppd. The constant-gm core stays for the DAC reference. The same bench on the new netlists (which also carry the offset sizes of the note "CTLE output offset") gives:

| Corner | ctle_peak_db | ctle_dc_gain_db | ctle_mid_cm_v | ctle_out_cm_v | ctle_tail1_vds_v | ctle_tail2_vds_v |
|---|---|---|---|---|---|---|
| ss_cold | 15.5 | -2.80 | 0.843 | 0.836 | 0.276 | 0.312 |
| ff_hot | 13.2 | -4.57 | 0.755 | 0.761 | 0.392 | 0.356 |
| tt_wcs | 15.4 | -2.98 | 0.837 | 0.831 | 0.332 | 0.362 |
| tt_bcs | 13.8 | -3.49 | 0.845 | 0.838 | 0.320 | 0.358 |
| ss_bcs | 13.2 | -4.70 | 0.811 | 0.810 | 0.316 | 0.325 |
| ff_wcs | 15.8 | -2.08 | 0.857 | 0.847 | 0.350 | 0.397 |

In scratch operating points every tail and pair device now keeps at least 42 mV above saturation at every locked and crossed corner for line common modes of 0.7, 0.8 and 0.9 V.

The DC gain is lower where the current used to rise. Our scratch eye deck (channel, bench driver, PRBS7, 120 fF loads) gives 188 mV at ff_hot and 186 mV at ss_bcs, against 335 and 354 mV before. The plan asks for 110 mV at slow.
