.subckt tatrec_afe rxp rxn boost0 boost1 outp outn iref_dac vdd vss

* TERMINATION AND BIAS
xterm rxp rxn vss tatrec_term
xbias vbn iref_dac vdd vss tatrec_bias

* EQUALIZER
xctle1 rxp rxn midp midn boost0 boost1 vbn vdd vss tatrec_ctle
xctle2 midp midn outp outn boost0 boost1 vbn vdd vss tatrec_ctle

* WIRE ESTIMATES
* 100 um between the stages and 200 um from stage 2 to the five slices, both at 0.2 fF/um
cwmidp midp vss 20f
cwmidn midn vss 20f
cwoutp outp vss 40f
cwoutn outn vss 40f

.ends tatrec_afe
