.subckt isense vdd gnd vbce iref cmp

* Rs is eight rppd units in parallel and Rs' one unit of the same width, so every unit carries
* 0.875 mA at 200 mV and their heating and voltage coefficients cancel. The unit body is 51.9 ohm/um
* at w = 5u, plus 14 ohm of heads.
* The replica's collector sits 0.1 to 0.4 V above the stage's, so Early effect and self-heating give it
* 0.0% (ss) to 3.0% (ff_cold) more current than a stage half, 1.1% on average. The search also ends
* 0.5 LSB (1.25%) low on average. Rs'/Rs = 8.18 cancels both means. Tune lref (2.3% per 0.1 um) to
* move the trimmed Iq, never lunit.
.param lunit=4.14u                                     ; 228.9 ohm, Rs = 28.6 ohm
.param lref=4.24u                                      ; Rs'/Rs = 8.18

* REPLICA
xrb1 b1 vbce gnd rppd w=0.5u l=50u b=0  ; stage ballast, shared size
xq1 rep b1 gnd gnd npn13G2 Nx=1  ; stage device, shared size
xrb2 b2 vbce gnd rppd w=0.5u l=50u b=0
xq2 rep b2 gnd gnd npn13G2 Nx=1
xrb3 b3 vbce gnd rppd w=0.5u l=50u b=0
xq3 rep b3 gnd gnd npn13G2 Nx=1
xrb4 b4 vbce gnd rppd w=0.5u l=50u b=0
xq4 rep b4 gnd gnd npn13G2 Nx=1
xrb5 b5 vbce gnd rppd w=0.5u l=50u b=0
xq5 rep b5 gnd gnd npn13G2 Nx=1
xrb6 b6 vbce gnd rppd w=0.5u l=50u b=0
xq6 rep b6 gnd gnd npn13G2 Nx=1
xrb7 b7 vbce gnd rppd w=0.5u l=50u b=0
xq7 rep b7 gnd gnd npn13G2 Nx=1
xrb8 b8 vbce gnd rppd w=0.5u l=50u b=0
xq8 rep b8 gnd gnd npn13G2 Nx=1
xrb9 b9 vbce gnd rppd w=0.5u l=50u b=0
xq9 rep b9 gnd gnd npn13G2 Nx=1
xrb10 b10 vbce gnd rppd w=0.5u l=50u b=0
xq10 rep b10 gnd gnd npn13G2 Nx=1
xrb11 b11 vbce gnd rppd w=0.5u l=50u b=0
xq11 rep b11 gnd gnd npn13G2 Nx=1
xrb12 b12 vbce gnd rppd w=0.5u l=50u b=0
xq12 rep b12 gnd gnd npn13G2 Nx=1
xrb13 b13 vbce gnd rppd w=0.5u l=50u b=0
xq13 rep b13 gnd gnd npn13G2 Nx=1
xrb14 b14 vbce gnd rppd w=0.5u l=50u b=0
xq14 rep b14 gnd gnd npn13G2 Nx=1
xrb15 b15 vbce gnd rppd w=0.5u l=50u b=0
xq15 rep b15 gnd gnd npn13G2 Nx=1
xrb16 b16 vbce gnd rppd w=0.5u l=50u b=0
xq16 rep b16 gnd gnd npn13G2 Nx=1
xrs1 vdd rep gnd rppd w=5u l={lunit} b=0  ; unit 228.6 ohm, 0.875 mA and 200 mV in each
xrs2 vdd rep gnd rppd w=5u l={lunit} b=0
xrs3 vdd rep gnd rppd w=5u l={lunit} b=0
xrs4 vdd rep gnd rppd w=5u l={lunit} b=0
xrs5 vdd rep gnd rppd w=5u l={lunit} b=0
xrs6 vdd rep gnd rppd w=5u l={lunit} b=0
xrs7 vdd rep gnd rppd w=5u l={lunit} b=0
xrs8 vdd rep gnd rppd w=5u l={lunit} b=0
c_rep rep gnd 5f  ; estimated wire load

* REFERENCE
xrref vdd iref gnd rppd w=5u l={lref} b=0  ; Rs', same unit as Rs
c_ref iref gnd 3f  ; estimated wire load

* OTA BIAS
xrbias vdd nb gnd rppd w=0.5u l=290u b=0  ; 151 kohm, 5 uA
xmb nb nb gnd gnd sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; unit sink, long for output resistance

* OTA
* The pair runs near vdd - 0.2 V, so it is long and narrow: its Vgs must exceed the mirror's Vsg by
* its own saturation voltage less 0.2 V. The mirror is wide in weak inversion for the least Vsg.
* Fingers stay at 5 um because a single wide lv finger shows a Vth some 0.2 V higher.
xmt1 tail nb gnd gnd sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; tail, two units
xmt2 tail nb gnd gnd sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm1 dio iref tail gnd sg13_lv_nmos w=8u l=16u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; 0.5 mV sigma
xm2 out rep tail gnd sg13_lv_nmos w=8u l=16u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xm3 dio dio vdd vdd sg13_lv_pmos w=100u l=2u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u  ; large, its gm exceeds the pair's
xm4 out dio vdd vdd sg13_lv_pmos w=100u l=2u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u
c_tail tail gnd 3f  ; estimated wire load
c_dio dio gnd 5f  ; estimated wire load
c_out out gnd 5f  ; estimated wire load

* GAIN STAGE
* The PMOS copies the mirror and its sink copies half the tail, so the stage trips where the OTA
* balances and not at an inverter threshold.
xm5 cs out vdd vdd sg13_lv_pmos w=100u l=2u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u  ; same as the mirror
xm6 cs nb gnd gnd sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; one unit, half the tail
c_cs cs gnd 3f  ; estimated wire load

* OUTPUT INVERTERS
xmi1n csb cs gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi1p csb cs vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmi2n cmp csb gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives the logic input
xmi2p cmp csb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
c_csb csb gnd 2f  ; estimated wire load
.ends isense
