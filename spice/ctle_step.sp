TATREC CTLE step response behind the channel, loaded by the clocked slices

.include spice/tatrec_channel.sp
.include spice/tatrec_afe.sp
.include spice/tatrec_detector.sp

* The bench sets vcm in ctle_step.param. The transmitter edge starts at step_at, as every edge of the lane's driver
* starts on its UI boundary, and the three clock periods before it show the samplers' kickback alone.
.include ctle_step.param
.param leg=0.3 step_at=7n

* SUPPLY
vsupply vdd 0 {vdd}

* LINE DRIVER
* Each leg swings 0.3 V open circuit through 50 ohm, 600 mVppd into the 100 ohm termination, with 60 ps edges.
vtx_p tx_p_source 0 pwl(0 {vcm-leg} {step_at} {vcm-leg} {step_at+60p} {vcm+leg})
vtx_n tx_n_source 0 pwl(0 {vcm+leg} {step_at} {vcm+leg} {step_at+60p} {vcm-leg})
rtx_p tx_p_source tx_p 50
rtx_n tx_n_source tx_n 50
xchannel tx_p tx_n rxp rxn tatrec_channel

* FRONT END AT TOP BOOST
vboost0 boost0 0 {vdd}
vboost1 boost1 0 {vdd}
* The DAC's reference diode would hold iref_dac about 0.5 V below vdd.
vdac iref_dac 0 {vdd-0.5}
xafe rxp rxn boost0 boost1 0 outp outn iref_dac vdd 0 tatrec_afe

* SAMPLING CLOCKS
* Ten phases 200 ps apart at 500 MHz, each through a phase buffer and its wire as in the lane.
.subckt phase_source out vdd vss delay=0
vclock drive vss pulse(0 {vdd} {delay} 100p 100p 900p 2n)
rclock drive tap 100
xbuffer tap out vdd vss tatrec_clkbuf
cw_phase out vss 20f
.ends
xph0 ph0 vdd 0 phase_source delay=0.0n
xph1 ph1 vdd 0 phase_source delay=0.2n
xph2 ph2 vdd 0 phase_source delay=0.4n
xph3 ph3 vdd 0 phase_source delay=0.6n
xph4 ph4 vdd 0 phase_source delay=0.8n
xph5 ph5 vdd 0 phase_source delay=1.0n
xph6 ph6 vdd 0 phase_source delay=1.2n
xph7 ph7 vdd 0 phase_source delay=1.4n
xph8 ph8 vdd 0 phase_source delay=1.6n
xph9 ph9 vdd 0 phase_source delay=1.8n

* SLICES
* Every trim is at code 0, its lines at vdd.
xdetector outp outn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 d0 db0 d1 db1 d2 db2 d3 db3 d4 db4
+ e0 eb0 e1 eb1 e2 eb2 e3 eb3 e4 eb4 up0 up1 up2 up3 up4 dn0 dn1 dn2 dn3 dn4
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd 0 tatrec_detector

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10p 27n
let step = v(outp) - v(outn)
linearize step
wrdata ctle_step.txt step
meas tran settled avg step from=25n to=27n
let settled_mv = settled * 1000
echo "step_settled_mv = $&settled_mv"
.endc

.end
