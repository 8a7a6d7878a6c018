.subckt bias_dac vdd vcc gnd d0 d1 d2 d3 d4 vbce

* CTAT BRANCH
* The follower holds Vgs of xmref across xrref. xmref runs in weak inversion, where its Vgs moves with
* process as rppd's sheet resistance does, so this part of the unit current hardly moves over the
* corners. A quarter of the reference feeds xmref, and a resistor from vcc adds a share, so the
* block has no zero-current state and needs no start-up circuit.
xrstart vcc feed gnd rppd w=0.5u l=700u b=0 ; about 360 kohm, 3 uA
xmfeed feed reference vcc vcc sg13_hv_pmos w=20u l=1u ng=4 as=6.8e-12 ad=6.8e-12 ps=41.4u pd=41.4u ; 4 fingers against the diode's 16
xmref feed vref gnd gnd sg13_lv_nmos w=32u l=4u ng=4 as=6.1e-12 ad=6.1e-12 ps=40u pd=40u ; weak inversion at about 14 uA
xmfollow reference feed vref gnd sg13_lv_nmos w=20u l=1u ng=2 as=6.8e-12 ad=6.8e-12 ps=41.4u pd=41.4u
xrref vref gnd gnd rppd w=1u l=35u b=0 ; Vgs/R, the falling part of the unit current
xccomp feed gnd cap_cmim w=26u l=26u ; about 1 pF, dominant pole of the follower loop

* PTAT BRANCH
* Peaking source: with Ipeak*Rpeak near VT the output is N*VT/(e*Rpeak) and first-order independent of vcc.
* Four input and eight output emitters, so their area draws average out.
xrpeakfeed vcc peak gnd rppd w=1u l=240u b=0 ; about 20 uA into the peaking devices
xrpeak peak peakc gnd rppd w=2u l=9u b=0 ; VT/Ipeak at room temperature
xqpeak0 peakc peak gnd gnd npn13G2 Nx=1
xqpeak1 peakc peak gnd gnd npn13G2 Nx=1
xqpeak2 peakc peak gnd gnd npn13G2 Nx=1
xqpeak3 peakc peak gnd gnd npn13G2 Nx=1
xqptat0 reference peakc gnd gnd npn13G2 Nx=1
xqptat1 reference peakc gnd gnd npn13G2 Nx=1
xqptat2 reference peakc gnd gnd npn13G2 Nx=1
xqptat3 reference peakc gnd gnd npn13G2 Nx=1
xqptat4 reference peakc gnd gnd npn13G2 Nx=1
xqptat5 reference peakc gnd gnd npn13G2 Nx=1
xqptat6 reference peakc gnd gnd npn13G2 Nx=1
xqptat7 reference peakc gnd gnd npn13G2 Nx=1

* REFERENCE MIRROR TO THE NMOS RAIL
xmrefdiode reference reference vcc vcc sg13_hv_pmos w=80u l=1u ng=16 as=27e-12 ad=27e-12 ps=162u pd=162u ; wide, so the follower drain stays above 1 V
xmrefout cascode reference vcc vcc sg13_hv_pmos w=75u l=1u ng=15 as=25e-12 ad=25e-12 ps=152u pd=152u ; 15 of 16 fingers, centres the trim codes
xmcascodediode cascode cascode bias gnd sg13_lv_nmos w=16u l=0.5u ng=4 as=3.1e-12 ad=3.1e-12 ps=25.4u pd=25.4u ; gate bias of the DAC cascode
xmbiasdiode bias bias gnd gnd sg13_lv_nmos w=12u l=2u ng=6 as=2.3e-12 ad=2.3e-12 ps=19u pd=19u ; six DAC units

* DAC SOURCES
* A 2u/2u unit carries about 7 uA. The fixed part is 15 units, so code 16 is 31 units and an LSB is
* 3.2% of it, which covers the corners and the mismatch of the mirror within the 5 bits.
* The cascode holds the DAC drains near Vgs of the bias diode, so the sources copy it at equal Vds.
xmcascode fold cascode sum gnd sg13_lv_nmos w=80u l=0.5u ng=20 as=15e-12 ad=15e-12 ps=100u pd=100u ; five times the cascode diode, code 16
xmfixed sum bias gnd gnd sg13_lv_nmos w=30u l=2u ng=15 as=5.6e-12 ad=5.6e-12 ps=47u pd=47u ; 15 units
xmbit0 sum gate0 gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.38e-12 ad=0.38e-12 ps=3.38u pd=3.38u ; 1 unit
xmbit1 sum gate1 gnd gnd sg13_lv_nmos w=4u l=2u ng=2 as=0.76e-12 ad=0.76e-12 ps=5.76u pd=5.76u ; 2 units
xmbit2 sum gate2 gnd gnd sg13_lv_nmos w=8u l=2u ng=4 as=1.52e-12 ad=1.52e-12 ps=10.5u pd=10.5u ; 4 units
xmbit3 sum gate3 gnd gnd sg13_lv_nmos w=16u l=2u ng=8 as=3.04e-12 ad=3.04e-12 ps=20u pd=20u ; 8 units
xmbit4 sum gate4 gnd gnd sg13_lv_nmos w=32u l=2u ng=16 as=6.08e-12 ad=6.08e-12 ps=39.1u pd=39.1u ; 16 units

* GATE SWITCHES
* A transmission gate passes the bias (0.5 to 0.7 V) that an NMOS pass gate alone would not at vdd = 1.08 V.
xminvp0 dbar0 d0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
xminvn0 dbar0 d0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u
xmpassn0 bias d0 gate0 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
xmpassp0 bias dbar0 gate0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u
xmoff0 gate0 dbar0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u
xminvp1 dbar1 d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
xminvn1 dbar1 d1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u
xmpassn1 bias d1 gate1 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
xmpassp1 bias dbar1 gate1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u
xmoff1 gate1 dbar1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u
xminvp2 dbar2 d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
xminvn2 dbar2 d2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u
xmpassn2 bias d2 gate2 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
xmpassp2 bias dbar2 gate2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u
xmoff2 gate2 dbar2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u
xminvp3 dbar3 d3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
xminvn3 dbar3 d3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u
xmpassn3 bias d3 gate3 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
xmpassp3 bias dbar3 gate3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u
xmoff3 gate3 dbar3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u
xminvp4 dbar4 d4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
xminvn4 dbar4 d4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u
xmpassn4 bias d4 gate4 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
xmpassp4 bias dbar4 gate4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u
xmoff4 gate4 dbar4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u

* FOLD TO VCC
* Both devices sit near the same Vsd (Vsg against vcc - vbce), so the 1:8 ratio holds without a cascode.
xmfolddiode fold fold vcc vcc sg13_hv_pmos w=100u l=1u ng=2 as=34e-12 ad=34e-12 ps=201u pd=201u ; two units
xmfoldout vbce fold vcc vcc sg13_hv_pmos w=800u l=1u ng=16 as=272e-12 ad=272e-12 ps=1602u pd=1602u ; sixteen units, 1.75 mA at code 16

* MIRROR DIODE
* Four emitters with the stage's own ballast and density: vbce = Vbe + Ib*RB exactly as in every
* stage emitter.
xrb0 base0 vbce gnd rppd w=0.5u l=35u b=0
xqdiode0 vbce base0 gnd gnd npn13G2 Nx=1
xrb1 base1 vbce gnd rppd w=0.5u l=35u b=0
xqdiode1 vbce base1 gnd gnd npn13G2 Nx=1
xrb2 base2 vbce gnd rppd w=0.5u l=35u b=0
xqdiode2 vbce base2 gnd gnd npn13G2 Nx=1
xrb3 base3 vbce gnd rppd w=0.5u l=35u b=0
xqdiode3 vbce base3 gnd gnd npn13G2 Nx=1

* DECOUPLING
lvbce vbce vbcedecouple 15p ; estimated feed inductance
xcvbce vbcedecouple gnd cap_cmim w=40u l=40u ; about 2.4 pF

* ESTIMATED WIRE LOADS
cwfeed feed gnd 3f ; estimated wire load
cwvref vref gnd 3f ; estimated wire load
cwpeak peak gnd 3f ; estimated wire load
cwpeakc peakc gnd 3f ; estimated wire load
cwreference reference gnd 3f ; estimated wire load
cwcascode cascode gnd 3f ; estimated wire load
cwbias bias gnd 3f ; estimated wire load
cwsum sum gnd 3f ; estimated wire load
cwfold fold gnd 3f ; estimated wire load
cwgate0 gate0 gnd 3f ; estimated wire load
cwgate1 gate1 gnd 3f ; estimated wire load
cwgate2 gate2 gnd 3f ; estimated wire load
cwgate3 gate3 gnd 3f ; estimated wire load
cwgate4 gate4 gnd 3f ; estimated wire load
.ends bias_dac
