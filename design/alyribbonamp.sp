* alyribbonamp top level
.subckt alyribbonamp rfin rfout vccpa vcc vdd gnd d4 d3 d2 d1 d0 iref cmp
xbalun_in rfin gnd inp inn gnd balun_in
xcore inp inn outp outn vcc vdd gnd d4 d3 d2 d1 d0 iref cmp alyribbonamp_core
xbalun_out outp outn rfout gnd vccpa balun_out
.ends alyribbonamp

* Everything between the baluns, so that the common-mode bench can reach the four-port
.subckt alyribbonamp_core inp inn outp outn vcc vdd gnd d4 d3 d2 d1 d0 iref cmp

* STAGE
xstage inp_stage inn_stage x1a x1b x2a x2b outp_stage outn_stage vbce vcb gcba gcbb rep gnd rc_stage
xbuses inp_stage inn_stage x1a x1b x2a x2b outp_stage outn_stage inp inn x1a_coil x1b_coil x2a_coil x2b_coil
+ outp outn stage_buses
xcoils x1a_coil x2a_coil x1b_coil x2b_coil gnd ribbon_coils
xdampin inp inn gnd damping_in
xdampout outp outn gnd damping_out

* CB decoupling return
* Kept here, outside the drawn core, because extraction gives no inductance.
lgcba gcba gnd 23p                  ; 15 pH of return and 8 pH of the drawn strap
lgcbb gcbb gnd 23p

* BIAS
xdac vdd vcc gnd d0 d1 d2 d3 d4 vbce bias_dac
xcb vcc gnd vcb cb_bias
xsense vcc vdd gnd rep vcb iref cmp isense
.ends alyribbonamp_core
