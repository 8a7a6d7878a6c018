.subckt cb_bias vcc gnd vcb

* UPPER LEG
xrtop vcc vcb gnd rppd w=4u l=12u b=0 ; about 790 ohm, sets the Thevenin resistance with the lower leg

* LOWER LEG
* A Vbe multiplier of 1.8 under a small resistor leaves x2 = vcb - Vbe(Q2) near 0.15 vcc + 0.5 Vbe.
* The slow corners pair a low vcc with a high Vbe, so the two terms partly offset each other.
xrbottom vcb multiplier gnd rppd w=4u l=1.9u b=0 ; about 150 ohm
xrupper multiplier multiplierbase gnd rppd w=1u l=56u b=0 ; about 14.5 kohm, 0.85 of the lower one
xrlower multiplierbase gnd gnd rppd w=1u l=64.6u b=0 ; about 17 kohm, 50 uA
xqmultiplier multiplier multiplierbase gnd gnd npn13G2 Nx=1 ; 0.44 mA, the stage's density an emitter

* DECOUPLING
lvcb vcb vcbdecouple 15p ; estimated feed inductance
xcvcb vcbdecouple gnd cap_cmim w=40u l=40u ; about 2.4 pF

* ESTIMATED WIRE LOADS
cwmultiplier multiplier gnd 3f ; estimated wire load
cwmultiplierbase multiplierbase gnd 3f ; estimated wire load
.ends cb_bias
