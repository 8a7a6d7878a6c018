* alyribbonamp top level
.subckt alyribbonamp rfin rfout vccpa vcc vdd gnd d4 d3 d2 d1 d0 iref cmp
xbalun_in rfin gnd inp inn gnd balun_in
xcore inp inn outp outn vcc vdd gnd d4 d3 d2 d1 d0 iref cmp alyribbonamp_core
xbalun_out outp outn rfout gnd vccpa balun_out
.ends alyribbonamp

* Everything between the baluns, so that the common-mode bench can reach the four-port
.subckt alyribbonamp_core inp inn outp outn vcc vdd gnd d4 d3 d2 d1 d0 iref cmp

* STAGE
xstage inp_stage inn_stage x1a x1b x2a x2b outp_stage outn_stage vbce vcbs gcba gcbb rep gnd rc_stage
xbuses inp_stage inn_stage x1a x1b x2a x2b outp_stage outn_stage inp inn x1a_coil x1b_coil x2a_coil x2b_coil
+ outp outn stage_buses
xcoils x1a_coil x2a_coil x1b_coil x2b_coil gnd ribbon_coils
xdampin inp inn gnd damping_in
xdampout outp outn gnd damping_out

* CB BASE RETURN
* The two halves' decoupling returns meet at one node, which reaches ground through a capacitor
* alone. The differential mode sees each return to a virtual ground, as with separate returns. In
* the common mode the bases stay capacitive over the band instead of inductive above the
* decoupling's 19 GHz resonance, since an inductive base makes the CB collectors negative through
* Cbc, and damping_out no longer needs its 100 fF. The returns' inductance is kept here, outside
* the drawn cell, because extraction gives none.
lgcba gcba gcbm 32p                  ; 8 pH of drawn strap and 42 um of return to the centre line
lgcbb gcbb gcbm 32p

* The differential mode still sees each return's inductance, which the output damping's 100 fF used to
* cover: without it the differential K fell below 1 near 34 GHz. The resistor across the two returns
* carries differential current alone.
xrdm gcba gdm gnd rppd w=35.6u l=0.5u b=0 ; 5 ohm, 10 ohm left K at 1.05 at ff_cold
ldm gdm gcbb 20p                    ; the resistor's own leads, not coupled to the returns
xcgcbm gcbm gnd cap_cmim w=25.8u l=25.8u ; 1 pF, 1.5 pF and more leave the bases inductive near 32-36 GHz at ff_cold

* CB BASE FEED
* Common-mode resistance at the bases below 10 GHz, where the split return leaves the common-mode
* K short. vcb is a virtual ground in the differential mode, so the differential mode does not see it.
xrvcb vcbs vcb gnd rppd w=0.5u l=1.9u b=0 ; 1 kohm, 28 mV of the CB base current

* BIAS
xdac vdd vcc gnd d0 d1 d2 d3 d4 vbce bias_dac
xcb vcc gnd vcb cb_bias
xsense vcc vdd gnd rep vcb iref cmp isense
.ends alyribbonamp_core
