.subckt isense vcc vdd gnd rep vcb iref cmp

* Rs is twelve rppd units in parallel and Rs' one unit of the same width, so every unit carries
* 0.875 mA at 200 mV and their heating and voltage coefficients cancel. The unit body is 26 ohm/um
* at w = 10u, plus about 7 ohm of heads. Tune lref (1.2% per 0.1 um) to move the trimmed Iq, never lunit.
.param lunit=8.5u                                      ; about 229 ohm, Rs = 19.1 ohm
.param lref=8.65u                                      ; Rs'/Rs = 12.21

* REPLICA CASCODE
* The replica's 24 emitters sit in the stage's CE rows (rc_stage, port rep). Over them, 15 one-emitter
* CB devices on the stage's vcb, at the density of the stage's own, hold rep at x2's level as the stage's
* CB devices hold x1, so the replica works at the stage's Vce and heat whatever the supplies. The sense
* resistors then sit on vcc.
xqc01 sense vcb rep gnd npn13G2 Nx=1
xqc02 sense vcb rep gnd npn13G2 Nx=1
xqc03 sense vcb rep gnd npn13G2 Nx=1
xqc04 sense vcb rep gnd npn13G2 Nx=1
xqc05 sense vcb rep gnd npn13G2 Nx=1
xqc06 sense vcb rep gnd npn13G2 Nx=1
xqc07 sense vcb rep gnd npn13G2 Nx=1
xqc08 sense vcb rep gnd npn13G2 Nx=1
xqc09 sense vcb rep gnd npn13G2 Nx=1
xqc10 sense vcb rep gnd npn13G2 Nx=1
xqc11 sense vcb rep gnd npn13G2 Nx=1
xqc12 sense vcb rep gnd npn13G2 Nx=1
xqc13 sense vcb rep gnd npn13G2 Nx=1
xqc14 sense vcb rep gnd npn13G2 Nx=1
xqc15 sense vcb rep gnd npn13G2 Nx=1

* SENSE RESISTORS
xrs01 vcc sense gnd rppd w=10u l={lunit} b=0
xrs02 vcc sense gnd rppd w=10u l={lunit} b=0
xrs03 vcc sense gnd rppd w=10u l={lunit} b=0
xrs04 vcc sense gnd rppd w=10u l={lunit} b=0
xrs05 vcc sense gnd rppd w=10u l={lunit} b=0
xrs06 vcc sense gnd rppd w=10u l={lunit} b=0
xrs07 vcc sense gnd rppd w=10u l={lunit} b=0
xrs08 vcc sense gnd rppd w=10u l={lunit} b=0
xrs09 vcc sense gnd rppd w=10u l={lunit} b=0
xrs10 vcc sense gnd rppd w=10u l={lunit} b=0
xrs11 vcc sense gnd rppd w=10u l={lunit} b=0
xrs12 vcc sense gnd rppd w=10u l={lunit} b=0
xrref vcc iref gnd rppd w=10u l={lref} b=0  ; Rs'
c_sense sense gnd 5f  ; estimated wire load
c_ref iref gnd 3f  ; estimated wire load

* OTA BIAS
xrbias vcc nb gnd rppd w=0.5u l=450u b=0  ; about 235 kohm, 5 uA
xmb nb nb gnd gnd sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; unit sink

* OTA
* The inputs sit 0.2 V below vcc, so the OTA and its gain stage are hv devices on vcc. The pair's
* body effect puts its sources near 0.7 V, which leaves the tail room at ss_cold.
xmt1 tail nb gnd gnd sg13_hv_nmos w=16u l=8u ng=4 as=4.08p ad=2.72p ps=26u pd=17.4u  ; tail, sixteen units for the pair's gm
xmt2 tail nb gnd gnd sg13_hv_nmos w=16u l=8u ng=4 as=4.08p ad=2.72p ps=26u pd=17.4u
xmt3 tail nb gnd gnd sg13_hv_nmos w=16u l=8u ng=4 as=4.08p ad=2.72p ps=26u pd=17.4u
xmt4 tail nb gnd gnd sg13_hv_nmos w=16u l=8u ng=4 as=4.08p ad=2.72p ps=26u pd=17.4u
xm1 dio iref tail gnd sg13_hv_nmos w=256u l=2u ng=32 as=46.2p ad=43.5p ps=284u pd=267u  ; weak inversion, wide for gm, 512 um^2 for the offset
xm2 out sense tail gnd sg13_hv_nmos w=256u l=2u ng=32 as=46.2p ad=43.5p ps=284u pd=267u
xm3 dio dio vcc vcc sg13_hv_pmos w=160u l=2u ng=16 as=30.6p ad=27.2p ps=186u pd=165u  ; moderate inversion, half the pair's gm, low Vsg for the pair's room, short for a light dio
xm4 out dio vcc vcc sg13_hv_pmos w=160u l=2u ng=16 as=30.6p ad=27.2p ps=186u pd=165u
c_tail tail gnd 3f  ; estimated wire load
c_dio dio gnd 5f  ; estimated wire load
c_out out gnd 5f  ; estimated wire load

* GAIN STAGE
* The PMOS runs at the mirror's current density and length and its sink copies a sixteenth of the
* tail, so the stage trips where the OTA balances and not at a logic threshold. It is an eighth of
* the mirror because its gate is the load that the OTA output slews.
xm5 cs out vcc vcc sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.4p ps=41.4u pd=20.7u  ; an eighth of the mirror, same fingers
xm6 cs nb gnd gnd sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; one unit
c_cs cs gnd 3f  ; estimated wire load

* LEVEL SHIFT TO VDD
xmls shift cs gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlsp shift gnd vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; weak pull-up, about 10 uA
c_shift shift gnd 2f  ; estimated wire load

* OUTPUT INVERTER
xmin cmp shift gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives the logic input
xmip cmp shift vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends isense
