.subckt phase_caps ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 vss
* The clock inputs of the slices and retimer as 44 fF on each phase: the charge that they draw from the phase
* buffers with the ring at coarse 64, fine 32, tt (1.770 against 1.512 mA from vdd_clocking).
cclock0 ph0 vss 44f
cclock1 ph1 vss 44f
cclock2 ph2 vss 44f
cclock3 ph3 vss 44f
cclock4 ph4 vss 44f
cclock5 ph5 vss 44f
cclock6 ph6 vss 44f
cclock7 ph7 vss 44f
cclock8 ph8 vss 44f
cclock9 ph9 vss 44f
.ends phase_caps

.subckt phase_load inp inn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 clk_word vdd vss
xcaps ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 vss phase_caps
.ends phase_load
