.subckt rc_stage inp inn x1a x1b x2a x2b outp outn vbce vcb gcba gcbb rep gnd

* COMMON EMITTER, HALF A
* Nx 1 each at 0.44 mA, so every emitter draws its own mismatch. The 18 kohm ballast drops 11 mV at
* tt and 30 mV at ss_hot, where beta is near 290. A longer one holds the class-AB rise at ss_hot, and
* a shorter one widens the trimmed Iq spread at ff_cold. 75 fF from the input is several times the
* base capacitance.
xq1a01 x1a b1a01 gnd gnd npn13G2 Nx=1
xrba01 b1a01 vbce gnd rppd w=0.5u l=35u b=0
xcina01 inp b1a01 cap_cmim w=7u l=7u
xq1a02 x1a b1a02 gnd gnd npn13G2 Nx=1
xrba02 b1a02 vbce gnd rppd w=0.5u l=35u b=0
xcina02 inp b1a02 cap_cmim w=7u l=7u
xq1a03 x1a b1a03 gnd gnd npn13G2 Nx=1
xrba03 b1a03 vbce gnd rppd w=0.5u l=35u b=0
xcina03 inp b1a03 cap_cmim w=7u l=7u
xq1a04 x1a b1a04 gnd gnd npn13G2 Nx=1
xrba04 b1a04 vbce gnd rppd w=0.5u l=35u b=0
xcina04 inp b1a04 cap_cmim w=7u l=7u
xq1a05 x1a b1a05 gnd gnd npn13G2 Nx=1
xrba05 b1a05 vbce gnd rppd w=0.5u l=35u b=0
xcina05 inp b1a05 cap_cmim w=7u l=7u
xq1a06 x1a b1a06 gnd gnd npn13G2 Nx=1
xrba06 b1a06 vbce gnd rppd w=0.5u l=35u b=0
xcina06 inp b1a06 cap_cmim w=7u l=7u
xq1a07 x1a b1a07 gnd gnd npn13G2 Nx=1
xrba07 b1a07 vbce gnd rppd w=0.5u l=35u b=0
xcina07 inp b1a07 cap_cmim w=7u l=7u
xq1a08 x1a b1a08 gnd gnd npn13G2 Nx=1
xrba08 b1a08 vbce gnd rppd w=0.5u l=35u b=0
xcina08 inp b1a08 cap_cmim w=7u l=7u
xq1a09 x1a b1a09 gnd gnd npn13G2 Nx=1
xrba09 b1a09 vbce gnd rppd w=0.5u l=35u b=0
xcina09 inp b1a09 cap_cmim w=7u l=7u
xq1a10 x1a b1a10 gnd gnd npn13G2 Nx=1
xrba10 b1a10 vbce gnd rppd w=0.5u l=35u b=0
xcina10 inp b1a10 cap_cmim w=7u l=7u
xq1a11 x1a b1a11 gnd gnd npn13G2 Nx=1
xrba11 b1a11 vbce gnd rppd w=0.5u l=35u b=0
xcina11 inp b1a11 cap_cmim w=7u l=7u
xq1a12 x1a b1a12 gnd gnd npn13G2 Nx=1
xrba12 b1a12 vbce gnd rppd w=0.5u l=35u b=0
xcina12 inp b1a12 cap_cmim w=7u l=7u
xq1a13 x1a b1a13 gnd gnd npn13G2 Nx=1
xrba13 b1a13 vbce gnd rppd w=0.5u l=35u b=0
xcina13 inp b1a13 cap_cmim w=7u l=7u
xq1a14 x1a b1a14 gnd gnd npn13G2 Nx=1
xrba14 b1a14 vbce gnd rppd w=0.5u l=35u b=0
xcina14 inp b1a14 cap_cmim w=7u l=7u
xq1a15 x1a b1a15 gnd gnd npn13G2 Nx=1
xrba15 b1a15 vbce gnd rppd w=0.5u l=35u b=0
xcina15 inp b1a15 cap_cmim w=7u l=7u
xq1a16 x1a b1a16 gnd gnd npn13G2 Nx=1
xrba16 b1a16 vbce gnd rppd w=0.5u l=35u b=0
xcina16 inp b1a16 cap_cmim w=7u l=7u

* REPLICA, HALF A
* Twelve of the replica's 24 emitters, spread through this half's CE row with the same ballast
xqra01 rep bra01 gnd gnd npn13G2 Nx=1
xrra01 bra01 vbce gnd rppd w=0.5u l=35u b=0
xqra02 rep bra02 gnd gnd npn13G2 Nx=1
xrra02 bra02 vbce gnd rppd w=0.5u l=35u b=0
xqra03 rep bra03 gnd gnd npn13G2 Nx=1
xrra03 bra03 vbce gnd rppd w=0.5u l=35u b=0
xqra04 rep bra04 gnd gnd npn13G2 Nx=1
xrra04 bra04 vbce gnd rppd w=0.5u l=35u b=0
xqra05 rep bra05 gnd gnd npn13G2 Nx=1
xrra05 bra05 vbce gnd rppd w=0.5u l=35u b=0
xqra06 rep bra06 gnd gnd npn13G2 Nx=1
xrra06 bra06 vbce gnd rppd w=0.5u l=35u b=0
xqra07 rep bra07 gnd gnd npn13G2 Nx=1
xrra07 bra07 vbce gnd rppd w=0.5u l=35u b=0
xqra08 rep bra08 gnd gnd npn13G2 Nx=1
xrra08 bra08 vbce gnd rppd w=0.5u l=35u b=0
xqra09 rep bra09 gnd gnd npn13G2 Nx=1
xrra09 bra09 vbce gnd rppd w=0.5u l=35u b=0
xqra10 rep bra10 gnd gnd npn13G2 Nx=1
xrra10 bra10 vbce gnd rppd w=0.5u l=35u b=0
xqra11 rep bra11 gnd gnd npn13G2 Nx=1
xrra11 bra11 vbce gnd rppd w=0.5u l=35u b=0
xqra12 rep bra12 gnd gnd npn13G2 Nx=1
xrra12 bra12 vbce gnd rppd w=0.5u l=35u b=0

* COMMON EMITTER, HALF B
* Nx 1 each at 0.44 mA, so every emitter draws its own mismatch. The 18 kohm ballast drops 11 mV at
* tt and 30 mV at ss_hot, where beta is near 290. A longer one holds the class-AB rise at ss_hot, and
* a shorter one widens the trimmed Iq spread at ff_cold. 75 fF from the input is several times the
* base capacitance.
xq1b01 x1b b1b01 gnd gnd npn13G2 Nx=1
xrbb01 b1b01 vbce gnd rppd w=0.5u l=35u b=0
xcinb01 inn b1b01 cap_cmim w=7u l=7u
xq1b02 x1b b1b02 gnd gnd npn13G2 Nx=1
xrbb02 b1b02 vbce gnd rppd w=0.5u l=35u b=0
xcinb02 inn b1b02 cap_cmim w=7u l=7u
xq1b03 x1b b1b03 gnd gnd npn13G2 Nx=1
xrbb03 b1b03 vbce gnd rppd w=0.5u l=35u b=0
xcinb03 inn b1b03 cap_cmim w=7u l=7u
xq1b04 x1b b1b04 gnd gnd npn13G2 Nx=1
xrbb04 b1b04 vbce gnd rppd w=0.5u l=35u b=0
xcinb04 inn b1b04 cap_cmim w=7u l=7u
xq1b05 x1b b1b05 gnd gnd npn13G2 Nx=1
xrbb05 b1b05 vbce gnd rppd w=0.5u l=35u b=0
xcinb05 inn b1b05 cap_cmim w=7u l=7u
xq1b06 x1b b1b06 gnd gnd npn13G2 Nx=1
xrbb06 b1b06 vbce gnd rppd w=0.5u l=35u b=0
xcinb06 inn b1b06 cap_cmim w=7u l=7u
xq1b07 x1b b1b07 gnd gnd npn13G2 Nx=1
xrbb07 b1b07 vbce gnd rppd w=0.5u l=35u b=0
xcinb07 inn b1b07 cap_cmim w=7u l=7u
xq1b08 x1b b1b08 gnd gnd npn13G2 Nx=1
xrbb08 b1b08 vbce gnd rppd w=0.5u l=35u b=0
xcinb08 inn b1b08 cap_cmim w=7u l=7u
xq1b09 x1b b1b09 gnd gnd npn13G2 Nx=1
xrbb09 b1b09 vbce gnd rppd w=0.5u l=35u b=0
xcinb09 inn b1b09 cap_cmim w=7u l=7u
xq1b10 x1b b1b10 gnd gnd npn13G2 Nx=1
xrbb10 b1b10 vbce gnd rppd w=0.5u l=35u b=0
xcinb10 inn b1b10 cap_cmim w=7u l=7u
xq1b11 x1b b1b11 gnd gnd npn13G2 Nx=1
xrbb11 b1b11 vbce gnd rppd w=0.5u l=35u b=0
xcinb11 inn b1b11 cap_cmim w=7u l=7u
xq1b12 x1b b1b12 gnd gnd npn13G2 Nx=1
xrbb12 b1b12 vbce gnd rppd w=0.5u l=35u b=0
xcinb12 inn b1b12 cap_cmim w=7u l=7u
xq1b13 x1b b1b13 gnd gnd npn13G2 Nx=1
xrbb13 b1b13 vbce gnd rppd w=0.5u l=35u b=0
xcinb13 inn b1b13 cap_cmim w=7u l=7u
xq1b14 x1b b1b14 gnd gnd npn13G2 Nx=1
xrbb14 b1b14 vbce gnd rppd w=0.5u l=35u b=0
xcinb14 inn b1b14 cap_cmim w=7u l=7u
xq1b15 x1b b1b15 gnd gnd npn13G2 Nx=1
xrbb15 b1b15 vbce gnd rppd w=0.5u l=35u b=0
xcinb15 inn b1b15 cap_cmim w=7u l=7u
xq1b16 x1b b1b16 gnd gnd npn13G2 Nx=1
xrbb16 b1b16 vbce gnd rppd w=0.5u l=35u b=0
xcinb16 inn b1b16 cap_cmim w=7u l=7u

* REPLICA, HALF B
* Twelve of the replica's 24 emitters, spread through this half's CE row with the same ballast
xqrb01 rep brb01 gnd gnd npn13G2 Nx=1
xrrb01 brb01 vbce gnd rppd w=0.5u l=35u b=0
xqrb02 rep brb02 gnd gnd npn13G2 Nx=1
xrrb02 brb02 vbce gnd rppd w=0.5u l=35u b=0
xqrb03 rep brb03 gnd gnd npn13G2 Nx=1
xrrb03 brb03 vbce gnd rppd w=0.5u l=35u b=0
xqrb04 rep brb04 gnd gnd npn13G2 Nx=1
xrrb04 brb04 vbce gnd rppd w=0.5u l=35u b=0
xqrb05 rep brb05 gnd gnd npn13G2 Nx=1
xrrb05 brb05 vbce gnd rppd w=0.5u l=35u b=0
xqrb06 rep brb06 gnd gnd npn13G2 Nx=1
xrrb06 brb06 vbce gnd rppd w=0.5u l=35u b=0
xqrb07 rep brb07 gnd gnd npn13G2 Nx=1
xrrb07 brb07 vbce gnd rppd w=0.5u l=35u b=0
xqrb08 rep brb08 gnd gnd npn13G2 Nx=1
xrrb08 brb08 vbce gnd rppd w=0.5u l=35u b=0
xqrb09 rep brb09 gnd gnd npn13G2 Nx=1
xrrb09 brb09 vbce gnd rppd w=0.5u l=35u b=0
xqrb10 rep brb10 gnd gnd npn13G2 Nx=1
xrrb10 brb10 vbce gnd rppd w=0.5u l=35u b=0
xqrb11 rep brb11 gnd gnd npn13G2 Nx=1
xrrb11 brb11 vbce gnd rppd w=0.5u l=35u b=0
xqrb12 rep brb12 gnd gnd npn13G2 Nx=1
xrrb12 brb12 vbce gnd rppd w=0.5u l=35u b=0

* COMMON BASE
* Ten one-emitter devices a side, 0.7 mA each. Fewer emitters than the CE row's 16 leave less
* capacitance at x2 and the outputs: OP1dB at ss_hot rose by 1 dB and AM-PM at ff_hot fell by 0.26 deg.
xq2a01 outp b2a x2a gnd npn13G2 Nx=1
xq2a02 outp b2a x2a gnd npn13G2 Nx=1
xq2a03 outp b2a x2a gnd npn13G2 Nx=1
xq2a04 outp b2a x2a gnd npn13G2 Nx=1
xq2a05 outp b2a x2a gnd npn13G2 Nx=1
xq2a06 outp b2a x2a gnd npn13G2 Nx=1
xq2a07 outp b2a x2a gnd npn13G2 Nx=1
xq2a08 outp b2a x2a gnd npn13G2 Nx=1
xq2a09 outp b2a x2a gnd npn13G2 Nx=1
xq2a10 outp b2a x2a gnd npn13G2 Nx=1

xq2b01 outn b2b x2b gnd npn13G2 Nx=1
xq2b02 outn b2b x2b gnd npn13G2 Nx=1
xq2b03 outn b2b x2b gnd npn13G2 Nx=1
xq2b04 outn b2b x2b gnd npn13G2 Nx=1
xq2b05 outn b2b x2b gnd npn13G2 Nx=1
xq2b06 outn b2b x2b gnd npn13G2 Nx=1
xq2b07 outn b2b x2b gnd npn13G2 Nx=1
xq2b08 outn b2b x2b gnd npn13G2 Nx=1
xq2b09 outn b2b x2b gnd npn13G2 Nx=1
xq2b10 outn b2b x2b gnd npn13G2 Nx=1

* CB BASE FEED
xrcba vcb b2a gnd rppd w=2u l=1.5u b=0 ; about 230 ohm, 3 mV at 14 uA base current, isolates the halves
xrcbb vcb b2b gnd rppd w=2u l=1.5u b=0

* CB BASE DECOUPLING
* Eight 385 fF capacitors a base, returned on their own port. The 15 pH of that return sits outside
* the drawn cell, so extracted runs keep it.
xcd2a1 b2a gcba cap_cmim w=16u l=16u
xcd2a2 b2a gcba cap_cmim w=16u l=16u
xcd2a3 b2a gcba cap_cmim w=16u l=16u
xcd2a4 b2a gcba cap_cmim w=16u l=16u
xcd2a5 b2a gcba cap_cmim w=16u l=16u
xcd2a6 b2a gcba cap_cmim w=16u l=16u
xcd2a7 b2a gcba cap_cmim w=16u l=16u
xcd2a8 b2a gcba cap_cmim w=16u l=16u

xcd2b1 b2b gcbb cap_cmim w=16u l=16u
xcd2b2 b2b gcbb cap_cmim w=16u l=16u
xcd2b3 b2b gcbb cap_cmim w=16u l=16u
xcd2b4 b2b gcbb cap_cmim w=16u l=16u
xcd2b5 b2b gcbb cap_cmim w=16u l=16u
xcd2b6 b2b gcbb cap_cmim w=16u l=16u
xcd2b7 b2b gcbb cap_cmim w=16u l=16u
xcd2b8 b2b gcbb cap_cmim w=16u l=16u

.ends rc_stage
