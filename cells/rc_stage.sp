.subckt rc_stage inp inn x1a x1b x2a x2b outp outn vbce vcb gcba gcbb gnd

* COMMON EMITTER, HALF A
xq1a01 x1a b1a01 gnd gnd npn13G2 Nx=1 ; one emitter at 0.44 mA, own mismatch draw
xrba01 b1a01 vbce gnd rppd w=0.5u l=50u b=0 ; shared ballast, 15 mV drop, DC degeneration 1.4 leaves room for the class-AB rise
xcina01 inp b1a01 cap_cmim w=7u l=7u ; 75 fF, several times the base capacitance
cw1a01 b1a01 gnd 1f ; estimated wire load
xq1a02 x1a b1a02 gnd gnd npn13G2 Nx=1 ; one emitter at 0.44 mA, own mismatch draw
xrba02 b1a02 vbce gnd rppd w=0.5u l=50u b=0 ; shared ballast, 15 mV drop, DC degeneration 1.4 leaves room for the class-AB rise
xcina02 inp b1a02 cap_cmim w=7u l=7u ; 75 fF, several times the base capacitance
cw1a02 b1a02 gnd 1f ; estimated wire load
xq1a03 x1a b1a03 gnd gnd npn13G2 Nx=1 ; one emitter at 0.44 mA, own mismatch draw
xrba03 b1a03 vbce gnd rppd w=0.5u l=50u b=0 ; shared ballast, 15 mV drop, DC degeneration 1.4 leaves room for the class-AB rise
xcina03 inp b1a03 cap_cmim w=7u l=7u ; 75 fF, several times the base capacitance
cw1a03 b1a03 gnd 1f ; estimated wire load
xq1a04 x1a b1a04 gnd gnd npn13G2 Nx=1 ; one emitter at 0.44 mA, own mismatch draw
xrba04 b1a04 vbce gnd rppd w=0.5u l=50u b=0 ; shared ballast, 15 mV drop, DC degeneration 1.4 leaves room for the class-AB rise
xcina04 inp b1a04 cap_cmim w=7u l=7u ; 75 fF, several times the base capacitance
cw1a04 b1a04 gnd 1f ; estimated wire load
xq1a05 x1a b1a05 gnd gnd npn13G2 Nx=1 ; one emitter at 0.44 mA, own mismatch draw
xrba05 b1a05 vbce gnd rppd w=0.5u l=50u b=0 ; shared ballast, 15 mV drop, DC degeneration 1.4 leaves room for the class-AB rise
xcina05 inp b1a05 cap_cmim w=7u l=7u ; 75 fF, several times the base capacitance
cw1a05 b1a05 gnd 1f ; estimated wire load
xq1a06 x1a b1a06 gnd gnd npn13G2 Nx=1 ; one emitter at 0.44 mA, own mismatch draw
xrba06 b1a06 vbce gnd rppd w=0.5u l=50u b=0 ; shared ballast, 15 mV drop, DC degeneration 1.4 leaves room for the class-AB rise
xcina06 inp b1a06 cap_cmim w=7u l=7u ; 75 fF, several times the base capacitance
cw1a06 b1a06 gnd 1f ; estimated wire load
xq1a07 x1a b1a07 gnd gnd npn13G2 Nx=1 ; one emitter at 0.44 mA, own mismatch draw
xrba07 b1a07 vbce gnd rppd w=0.5u l=50u b=0 ; shared ballast, 15 mV drop, DC degeneration 1.4 leaves room for the class-AB rise
xcina07 inp b1a07 cap_cmim w=7u l=7u ; 75 fF, several times the base capacitance
cw1a07 b1a07 gnd 1f ; estimated wire load
xq1a08 x1a b1a08 gnd gnd npn13G2 Nx=1 ; one emitter at 0.44 mA, own mismatch draw
xrba08 b1a08 vbce gnd rppd w=0.5u l=50u b=0 ; shared ballast, 15 mV drop, DC degeneration 1.4 leaves room for the class-AB rise
xcina08 inp b1a08 cap_cmim w=7u l=7u ; 75 fF, several times the base capacitance
cw1a08 b1a08 gnd 1f ; estimated wire load
xq1a09 x1a b1a09 gnd gnd npn13G2 Nx=1 ; one emitter at 0.44 mA, own mismatch draw
xrba09 b1a09 vbce gnd rppd w=0.5u l=50u b=0 ; shared ballast, 15 mV drop, DC degeneration 1.4 leaves room for the class-AB rise
xcina09 inp b1a09 cap_cmim w=7u l=7u ; 75 fF, several times the base capacitance
cw1a09 b1a09 gnd 1f ; estimated wire load
xq1a10 x1a b1a10 gnd gnd npn13G2 Nx=1 ; one emitter at 0.44 mA, own mismatch draw
xrba10 b1a10 vbce gnd rppd w=0.5u l=50u b=0 ; shared ballast, 15 mV drop, DC degeneration 1.4 leaves room for the class-AB rise
xcina10 inp b1a10 cap_cmim w=7u l=7u ; 75 fF, several times the base capacitance
cw1a10 b1a10 gnd 1f ; estimated wire load
xq1a11 x1a b1a11 gnd gnd npn13G2 Nx=1 ; one emitter at 0.44 mA, own mismatch draw
xrba11 b1a11 vbce gnd rppd w=0.5u l=50u b=0 ; shared ballast, 15 mV drop, DC degeneration 1.4 leaves room for the class-AB rise
xcina11 inp b1a11 cap_cmim w=7u l=7u ; 75 fF, several times the base capacitance
cw1a11 b1a11 gnd 1f ; estimated wire load
xq1a12 x1a b1a12 gnd gnd npn13G2 Nx=1 ; one emitter at 0.44 mA, own mismatch draw
xrba12 b1a12 vbce gnd rppd w=0.5u l=50u b=0 ; shared ballast, 15 mV drop, DC degeneration 1.4 leaves room for the class-AB rise
xcina12 inp b1a12 cap_cmim w=7u l=7u ; 75 fF, several times the base capacitance
cw1a12 b1a12 gnd 1f ; estimated wire load
xq1a13 x1a b1a13 gnd gnd npn13G2 Nx=1 ; one emitter at 0.44 mA, own mismatch draw
xrba13 b1a13 vbce gnd rppd w=0.5u l=50u b=0 ; shared ballast, 15 mV drop, DC degeneration 1.4 leaves room for the class-AB rise
xcina13 inp b1a13 cap_cmim w=7u l=7u ; 75 fF, several times the base capacitance
cw1a13 b1a13 gnd 1f ; estimated wire load
xq1a14 x1a b1a14 gnd gnd npn13G2 Nx=1 ; one emitter at 0.44 mA, own mismatch draw
xrba14 b1a14 vbce gnd rppd w=0.5u l=50u b=0 ; shared ballast, 15 mV drop, DC degeneration 1.4 leaves room for the class-AB rise
xcina14 inp b1a14 cap_cmim w=7u l=7u ; 75 fF, several times the base capacitance
cw1a14 b1a14 gnd 1f ; estimated wire load
xq1a15 x1a b1a15 gnd gnd npn13G2 Nx=1 ; one emitter at 0.44 mA, own mismatch draw
xrba15 b1a15 vbce gnd rppd w=0.5u l=50u b=0 ; shared ballast, 15 mV drop, DC degeneration 1.4 leaves room for the class-AB rise
xcina15 inp b1a15 cap_cmim w=7u l=7u ; 75 fF, several times the base capacitance
cw1a15 b1a15 gnd 1f ; estimated wire load
xq1a16 x1a b1a16 gnd gnd npn13G2 Nx=1 ; one emitter at 0.44 mA, own mismatch draw
xrba16 b1a16 vbce gnd rppd w=0.5u l=50u b=0 ; shared ballast, 15 mV drop, DC degeneration 1.4 leaves room for the class-AB rise
xcina16 inp b1a16 cap_cmim w=7u l=7u ; 75 fF, several times the base capacitance
cw1a16 b1a16 gnd 1f ; estimated wire load

* COMMON EMITTER, HALF B
xq1b01 x1b b1b01 gnd gnd npn13G2 Nx=1 ; one emitter at 0.44 mA, own mismatch draw
xrbb01 b1b01 vbce gnd rppd w=0.5u l=50u b=0 ; shared ballast, 15 mV drop, DC degeneration 1.4 leaves room for the class-AB rise
xcinb01 inn b1b01 cap_cmim w=7u l=7u ; 75 fF, several times the base capacitance
cw1b01 b1b01 gnd 1f ; estimated wire load
xq1b02 x1b b1b02 gnd gnd npn13G2 Nx=1 ; one emitter at 0.44 mA, own mismatch draw
xrbb02 b1b02 vbce gnd rppd w=0.5u l=50u b=0 ; shared ballast, 15 mV drop, DC degeneration 1.4 leaves room for the class-AB rise
xcinb02 inn b1b02 cap_cmim w=7u l=7u ; 75 fF, several times the base capacitance
cw1b02 b1b02 gnd 1f ; estimated wire load
xq1b03 x1b b1b03 gnd gnd npn13G2 Nx=1 ; one emitter at 0.44 mA, own mismatch draw
xrbb03 b1b03 vbce gnd rppd w=0.5u l=50u b=0 ; shared ballast, 15 mV drop, DC degeneration 1.4 leaves room for the class-AB rise
xcinb03 inn b1b03 cap_cmim w=7u l=7u ; 75 fF, several times the base capacitance
cw1b03 b1b03 gnd 1f ; estimated wire load
xq1b04 x1b b1b04 gnd gnd npn13G2 Nx=1 ; one emitter at 0.44 mA, own mismatch draw
xrbb04 b1b04 vbce gnd rppd w=0.5u l=50u b=0 ; shared ballast, 15 mV drop, DC degeneration 1.4 leaves room for the class-AB rise
xcinb04 inn b1b04 cap_cmim w=7u l=7u ; 75 fF, several times the base capacitance
cw1b04 b1b04 gnd 1f ; estimated wire load
xq1b05 x1b b1b05 gnd gnd npn13G2 Nx=1 ; one emitter at 0.44 mA, own mismatch draw
xrbb05 b1b05 vbce gnd rppd w=0.5u l=50u b=0 ; shared ballast, 15 mV drop, DC degeneration 1.4 leaves room for the class-AB rise
xcinb05 inn b1b05 cap_cmim w=7u l=7u ; 75 fF, several times the base capacitance
cw1b05 b1b05 gnd 1f ; estimated wire load
xq1b06 x1b b1b06 gnd gnd npn13G2 Nx=1 ; one emitter at 0.44 mA, own mismatch draw
xrbb06 b1b06 vbce gnd rppd w=0.5u l=50u b=0 ; shared ballast, 15 mV drop, DC degeneration 1.4 leaves room for the class-AB rise
xcinb06 inn b1b06 cap_cmim w=7u l=7u ; 75 fF, several times the base capacitance
cw1b06 b1b06 gnd 1f ; estimated wire load
xq1b07 x1b b1b07 gnd gnd npn13G2 Nx=1 ; one emitter at 0.44 mA, own mismatch draw
xrbb07 b1b07 vbce gnd rppd w=0.5u l=50u b=0 ; shared ballast, 15 mV drop, DC degeneration 1.4 leaves room for the class-AB rise
xcinb07 inn b1b07 cap_cmim w=7u l=7u ; 75 fF, several times the base capacitance
cw1b07 b1b07 gnd 1f ; estimated wire load
xq1b08 x1b b1b08 gnd gnd npn13G2 Nx=1 ; one emitter at 0.44 mA, own mismatch draw
xrbb08 b1b08 vbce gnd rppd w=0.5u l=50u b=0 ; shared ballast, 15 mV drop, DC degeneration 1.4 leaves room for the class-AB rise
xcinb08 inn b1b08 cap_cmim w=7u l=7u ; 75 fF, several times the base capacitance
cw1b08 b1b08 gnd 1f ; estimated wire load
xq1b09 x1b b1b09 gnd gnd npn13G2 Nx=1 ; one emitter at 0.44 mA, own mismatch draw
xrbb09 b1b09 vbce gnd rppd w=0.5u l=50u b=0 ; shared ballast, 15 mV drop, DC degeneration 1.4 leaves room for the class-AB rise
xcinb09 inn b1b09 cap_cmim w=7u l=7u ; 75 fF, several times the base capacitance
cw1b09 b1b09 gnd 1f ; estimated wire load
xq1b10 x1b b1b10 gnd gnd npn13G2 Nx=1 ; one emitter at 0.44 mA, own mismatch draw
xrbb10 b1b10 vbce gnd rppd w=0.5u l=50u b=0 ; shared ballast, 15 mV drop, DC degeneration 1.4 leaves room for the class-AB rise
xcinb10 inn b1b10 cap_cmim w=7u l=7u ; 75 fF, several times the base capacitance
cw1b10 b1b10 gnd 1f ; estimated wire load
xq1b11 x1b b1b11 gnd gnd npn13G2 Nx=1 ; one emitter at 0.44 mA, own mismatch draw
xrbb11 b1b11 vbce gnd rppd w=0.5u l=50u b=0 ; shared ballast, 15 mV drop, DC degeneration 1.4 leaves room for the class-AB rise
xcinb11 inn b1b11 cap_cmim w=7u l=7u ; 75 fF, several times the base capacitance
cw1b11 b1b11 gnd 1f ; estimated wire load
xq1b12 x1b b1b12 gnd gnd npn13G2 Nx=1 ; one emitter at 0.44 mA, own mismatch draw
xrbb12 b1b12 vbce gnd rppd w=0.5u l=50u b=0 ; shared ballast, 15 mV drop, DC degeneration 1.4 leaves room for the class-AB rise
xcinb12 inn b1b12 cap_cmim w=7u l=7u ; 75 fF, several times the base capacitance
cw1b12 b1b12 gnd 1f ; estimated wire load
xq1b13 x1b b1b13 gnd gnd npn13G2 Nx=1 ; one emitter at 0.44 mA, own mismatch draw
xrbb13 b1b13 vbce gnd rppd w=0.5u l=50u b=0 ; shared ballast, 15 mV drop, DC degeneration 1.4 leaves room for the class-AB rise
xcinb13 inn b1b13 cap_cmim w=7u l=7u ; 75 fF, several times the base capacitance
cw1b13 b1b13 gnd 1f ; estimated wire load
xq1b14 x1b b1b14 gnd gnd npn13G2 Nx=1 ; one emitter at 0.44 mA, own mismatch draw
xrbb14 b1b14 vbce gnd rppd w=0.5u l=50u b=0 ; shared ballast, 15 mV drop, DC degeneration 1.4 leaves room for the class-AB rise
xcinb14 inn b1b14 cap_cmim w=7u l=7u ; 75 fF, several times the base capacitance
cw1b14 b1b14 gnd 1f ; estimated wire load
xq1b15 x1b b1b15 gnd gnd npn13G2 Nx=1 ; one emitter at 0.44 mA, own mismatch draw
xrbb15 b1b15 vbce gnd rppd w=0.5u l=50u b=0 ; shared ballast, 15 mV drop, DC degeneration 1.4 leaves room for the class-AB rise
xcinb15 inn b1b15 cap_cmim w=7u l=7u ; 75 fF, several times the base capacitance
cw1b15 b1b15 gnd 1f ; estimated wire load
xq1b16 x1b b1b16 gnd gnd npn13G2 Nx=1 ; one emitter at 0.44 mA, own mismatch draw
xrbb16 b1b16 vbce gnd rppd w=0.5u l=50u b=0 ; shared ballast, 15 mV drop, DC degeneration 1.4 leaves room for the class-AB rise
xcinb16 inn b1b16 cap_cmim w=7u l=7u ; 75 fF, several times the base capacitance
cw1b16 b1b16 gnd 1f ; estimated wire load

* COMMON BASE
* Two Nx 8 devices a side give Nx 16, as many emitters as the lower array, so the upper
* device runs at the same current density.
xq2a1 outp b2a x2a gnd npn13G2 Nx=8 ; half the upper device, 3.5 mA quiescent
xq2a2 outp b2a x2a gnd npn13G2 Nx=8 ; half the upper device, 3.5 mA quiescent
xq2b1 outn b2b x2b gnd npn13G2 Nx=8 ; half the upper device, 3.5 mA quiescent
xq2b2 outn b2b x2b gnd npn13G2 Nx=8 ; half the upper device, 3.5 mA quiescent

* CB BASE FEED
xrcba vcb b2a gnd rppd w=2u l=1.5u b=0 ; about 230 ohm, 3 mV at 14 uA base current, isolates the halves
xrcbb vcb b2b gnd rppd w=2u l=1.5u b=0 ; about 230 ohm, 3 mV at 14 uA base current, isolates the halves

* CB BASE DECOUPLING
* Eight small capacitors a base in place of one large one. Each with its 15 pH feed resonates
* near 65 GHz, so the base stays capacitive or low-inductive up to 60 GHz.
lf2a1 b2a d2a1 15p ; estimated feed inductance
xcd2a1 d2a1 gcba cap_cmim w=16u l=16u ; 385 fF, self-resonant at 66 GHz with its feed
lf2a2 b2a d2a2 15p ; estimated feed inductance
xcd2a2 d2a2 gcba cap_cmim w=16u l=16u ; 385 fF, self-resonant at 66 GHz with its feed
lf2a3 b2a d2a3 15p ; estimated feed inductance
xcd2a3 d2a3 gcba cap_cmim w=16u l=16u ; 385 fF, self-resonant at 66 GHz with its feed
lf2a4 b2a d2a4 15p ; estimated feed inductance
xcd2a4 d2a4 gcba cap_cmim w=16u l=16u ; 385 fF, self-resonant at 66 GHz with its feed
lf2a5 b2a d2a5 15p ; estimated feed inductance
xcd2a5 d2a5 gcba cap_cmim w=16u l=16u ; 385 fF, self-resonant at 66 GHz with its feed
lf2a6 b2a d2a6 15p ; estimated feed inductance
xcd2a6 d2a6 gcba cap_cmim w=16u l=16u ; 385 fF, self-resonant at 66 GHz with its feed
lf2a7 b2a d2a7 15p ; estimated feed inductance
xcd2a7 d2a7 gcba cap_cmim w=16u l=16u ; 385 fF, self-resonant at 66 GHz with its feed
lf2a8 b2a d2a8 15p ; estimated feed inductance
xcd2a8 d2a8 gcba cap_cmim w=16u l=16u ; 385 fF, self-resonant at 66 GHz with its feed

lf2b1 b2b d2b1 15p ; estimated feed inductance
xcd2b1 d2b1 gcbb cap_cmim w=16u l=16u ; 385 fF, self-resonant at 66 GHz with its feed
lf2b2 b2b d2b2 15p ; estimated feed inductance
xcd2b2 d2b2 gcbb cap_cmim w=16u l=16u ; 385 fF, self-resonant at 66 GHz with its feed
lf2b3 b2b d2b3 15p ; estimated feed inductance
xcd2b3 d2b3 gcbb cap_cmim w=16u l=16u ; 385 fF, self-resonant at 66 GHz with its feed
lf2b4 b2b d2b4 15p ; estimated feed inductance
xcd2b4 d2b4 gcbb cap_cmim w=16u l=16u ; 385 fF, self-resonant at 66 GHz with its feed
lf2b5 b2b d2b5 15p ; estimated feed inductance
xcd2b5 d2b5 gcbb cap_cmim w=16u l=16u ; 385 fF, self-resonant at 66 GHz with its feed
lf2b6 b2b d2b6 15p ; estimated feed inductance
xcd2b6 d2b6 gcbb cap_cmim w=16u l=16u ; 385 fF, self-resonant at 66 GHz with its feed
lf2b7 b2b d2b7 15p ; estimated feed inductance
xcd2b7 d2b7 gcbb cap_cmim w=16u l=16u ; 385 fF, self-resonant at 66 GHz with its feed
lf2b8 b2b d2b8 15p ; estimated feed inductance
xcd2b8 d2b8 gcbb cap_cmim w=16u l=16u ; 385 fF, self-resonant at 66 GHz with its feed

* COMMON-MODE DAMPING
* Capacitors from each side to a midpoint, and the resistor on the midpoint, carry no differential
* current. The resistors in parallel with the capacitors hold the common-mode conductance at 1 GHz,
* where the cascode output is almost lossless and the common-mode Rollett K would fall below 1.
xcia inp mi cap_cmim w=11.5u l=11.5u ; 200 fF, tuned out by the input balun
xcib inn mi cap_cmim w=11.5u l=11.5u ; 200 fF, tuned out by the input balun
xrlia inp mi gnd rppd w=0.5u l=7.6u b=0 ; 4 kohm, common-mode load at 1 GHz
xrlib inn mi gnd rppd w=0.5u l=7.6u b=0 ; 4 kohm, common-mode load at 1 GHz
xrim mi gnd gnd rppd w=20u l=0.4u b=0 ; 9 ohm, near the 200 fF pair's reactance at 60 GHz

xcoa outp mo cap_cmim w=8.1u l=8.1u ; 100 fF, tuned out by the output balun
xcob outn mo cap_cmim w=8.1u l=8.1u ; 100 fF, tuned out by the output balun
xrloa outp mo gnd rppd w=0.5u l=2.7u b=0 ; 1.5 kohm, 7% of the differential load
xrlob outn mo gnd rppd w=0.5u l=2.7u b=0 ; 1.5 kohm, 7% of the differential load
xrom mo mc gnd rppd w=10u l=0.26u b=0 ; 14 ohm, near the 100 fF pair's reactance at 60 GHz
xcmc mc gnd cap_cmim w=52u l=52u    ; 4 pF, blocks the collector DC from the midpoint resistor

* WIRE LOADS
cwx1a x1a gnd 5f ; estimated wire load
cwx1b x1b gnd 5f ; estimated wire load
cwx2a x2a gnd 5f ; estimated wire load
cwx2b x2b gnd 5f ; estimated wire load
cwoa outp gnd 5f ; estimated wire load
cwob outn gnd 5f ; estimated wire load
cwb2a b2a gnd 3f ; estimated wire load
cwb2b b2b gnd 3f ; estimated wire load
cwmi mi gnd 3f ; estimated wire load
cwmo mo gnd 3f ; estimated wire load
.ends rc_stage
