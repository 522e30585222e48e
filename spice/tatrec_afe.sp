.subckt tatrec_afe rxp rxn boost0 boost1 cal_zero outp outn iref_dac vdd vss

* TERMINATION AND BIAS
xterm rxp rxn gatep gaten cal_zero vdd vss tatrec_term
xbias vbn iref_dac vdd vss tatrec_bias

* EQUALIZER
xctle1 gatep gaten midp midn boost0 boost1 vbn vdd vss tatrec_ctle
xctle2 midp midn outp outn boost0 boost1 vbn vdd vss tatrec_ctle

* WIRE ESTIMATES
* 50 um from the series gates to stage 1, 100 um between the stages and 200 um from stage 2 to the five slices,
* all at 0.2 fF/um
cwgatep gatep vss 10f
cwgaten gaten vss 10f
cwmidp midp vss 20f
cwmidn midn vss 20f
cwoutp outp vss 40f
cwoutn outn vss 40f

.ends tatrec_afe
