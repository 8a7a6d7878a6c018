* RIBBON-CELL INTERSTAGE
* Lb is wound from x2b back to x1b, so with a positive K the differential current aids in both
* coils (L_dm = L(1+k)) and the common-mode current cancels (L_cm = L(1-k)).
* Each side has Q 12 at 28 GHz, split into a DC part and a skin-effect branch whose resistance rises
* above 20 GHz. Each coil is 73.5 pH of L_dm, and the stage's x1 and x2 buses (stage_buses) add a
* 27 pH loop, so a side has about 100 pH. The loss of the whole side, bus included, sits here.
.subckt ribbon_coils x1a x2a x1b x2b gnd
la x1a sa1 52.5p                    ; omega L_dm I_peak near 0.16 V at 12 mA
ra sa1 sa2 0.375                    ; DC part, 40% of the loss at 28 GHz
rsa sa2 x2a 0.849                   ; skin effect, 0.563 ohm at 28 GHz
lsa sa2 x2a 6.75p                   ; skin-effect corner at 20 GHz
lb x2b sb1 52.5p
rb sb1 sb2 0.375
rsb sb2 x1b 0.849
lsb sb2 x1b 6.75p
kab la lb 0.4                       ; coupling of a base line laid beside the collector line

* COMMON-MODE DAMPING
* In the common mode the x1 node is inductive below about 55 GHz (the coil path against the CE
* collectors' capacitance), and through Cbc the CE inputs then show a negative resistance: without
* this network the common-mode K falls to -6 at ff_cold near 44 GHz. The capacitors make x1
* capacitive from 40 GHz up. The midpoint carries no differential current, so the resistor damps the
* common mode alone, and it is also the load of the collector current's even harmonics.
xcda x1a mdamp cap_cmim w=11.5u l=11.5u ; 200 fF, 160 fF leaves K at 1.34 at ff_cold
xcdb x1b mdamp cap_cmim w=11.5u l=11.5u
xrdamp mdamp gnd gnd rppd w=100u l=0.5u b=0 ; 2 ohm

* X1 TUNING
* The differential mode sees each damping capacitor to the midpoint. Without this inductor they sat
* near series resonance with the coil path, so the coil carried 2.4 times the CE current and the CB
* devices cut off at half the CE swing. Across x1a and x1b it resonates most of x1's differential
* capacitance and sets the CB/CE fundamental ratio near 1.1 (1.08 at tt, 1.16 at ss_hot). It is a
* strap between the two x1 ports, 261 um apart, and carries no common-mode or DC current.
ltune x1a stune 220p
rtune stune x1b 3.23                ; Q 12 at 28 GHz
.ends ribbon_coils

* BUSES OF THE DRAWN STAGE
* Extraction gives no inductance, so the layout script's estimates for the stage's RF buses sit here,
* between the stage's ports and the coils and baluns: the share that the spread taps see, and all of a
* feed without taps. The emitter strap is the gnd port along its whole length and carries none.
.subckt stage_buses inp inn x1a x1b x2a x2b outp outn inp_far inn_far x1a_far x1b_far x2a_far x2b_far outp_far outn_far
linp inp_far inp 34p                ; middle-fed strap 14 pH and its feed 20 pH
linn inn_far inn 34p
lx1a x1a x1a_far 35p                ; middle-fed strap 14 pH and its feed 21 pH
lx2a x2a x2a_far 23p                ; middle-fed strap 4 pH and its feed 19 pH
kx12a lx1a lx2a 0.55                ; stacked pair, 27 pH for the coil's loop current
lx1b x1b x1b_far 35p
lx2b x2b x2b_far 23p
kx12b lx1b lx2b 0.55
loutp outp outp_far 16p             ; taps fed 12.5 um off their middle 6 pH and the feed 10 pH
loutn outn outn_far 16p
.ends stage_buses

* COMMON-MODE DAMPING AT THE STAGE'S PORTS
* Capacitors from each side to a midpoint, and the resistor on the midpoint, carry no differential
* current, but the differential mode sees each side's branch to ground. The input's legs give the
* common mode its conductance below 10 GHz, where the common-mode two-port's reverse transmission
* through the CB bases is largest. At the output the capacitors are kept small, since the
* differential mode sees them as capacitance across the balun. The stage's two ports of a pair lie
* 261 um (input) and 236 um (output) apart, so each side reaches the network through half that
* length of line, carried here as its estimated inductance.
.subckt damping_in inp inn gnd
lfa inp fa 100p                     ; 130 um of 6.3 um TopMetal1
lfb inn fb 100p
xcia fa mi cap_cmim w=8.1u l=8.1u   ; 100 fF, tuned out by the input balun
xcib fb mi cap_cmim w=8.1u l=8.1u
xrlia fa mi gnd rppd w=1.8u l=0.5u b=0 ; 100 ohm, 1 kohm left the common-mode K at 0.5 near 5 GHz
xrlib fb mi gnd rppd w=1.8u l=0.5u b=0
xrim mi gnd gnd rppd w=10u l=0.5u b=0 ; 20 ohm, of the order of the pair's 13 ohm at 60 GHz
.ends damping_in

.subckt damping_out outp outn gnd
lfa outp fa 95p                     ; 118 um of 4 um TopMetal2
lfb outn fb 95p
xcoa fa mo cap_cmim w=4u l=4u       ; 25 fF, 27 fF a side behind the line at 28 GHz
xcob fb mo cap_cmim w=4u l=4u
xrloa fa mo gnd rppd w=0.5u l=16.2u b=0 ; 9 kohm, about 2% of the differential load
xrlob fb mo gnd rppd w=0.5u l=16.2u b=0
xrom mo mc gnd rppd w=1.2u l=0.5u b=0 ; 150 ohm, of the order of the 25 fF pair at 40 GHz
xcmc mc gnd cap_cmim w=52u l=52u    ; 4 pF, blocks the collector DC from the midpoint resistor
.ends damping_out

* INPUT BALUN
* Primary from rfin to ground, secondary split at the centre tap. The 1.8 nH primary steps the
* 50 ohm source up to the high-Q capacitive input of the lower array. The secondary taken whole is
* 574 pH (2 x 205 pH with 0.4 between its halves) and couples 0.90 to the primary.
.subckt balun_in rfin gnd inp inn ct
lp rfin p1 1.8n
rp p1 gnd 26.4                      ; Q 12 at 28 GHz
ls1 inp s1 205p
rs1 s1 ct 4.71                      ; Q 12 on the whole secondary's 574 pH, and the 34 pH input bus
ls2 s2 inn 205p
rs2 ct s2 4.71
k1 lp ls1 0.75
k2 lp ls2 0.75
k3 ls1 ls2 0.4                      ; between the two halves of the secondary
xcp rfin gnd cap_cmim w=2.1u l=2.1u ; 7 fF trim of the input match
.ends balun_in

* OUTPUT BALUN
* Primary split at the centre tap, which carries the stage supply. It presents the stage's load-pull
* optimum at ss_hot (about 60 + j135 ohm at the core's ports) with damping_out across the ports, and
* tunes out the collectors' capacitance with its own inductance. The primary taken whole is 497 pH
* (2 x 155 pH with 0.6 between its halves) and couples 0.90 to the secondary, each half 0.805. Each
* winding has Q 12 at 28 GHz as a whole; the 16 pH output buses are lossless in stage_buses.
.subckt balun_out outp outn rfout gnd ct
lo1 outp o1 155.3p
ro1 o1 ct 3.64                      ; Q 12 on the whole primary's 497 pH, carries half the collector DC
lo2 o2 outn 155.3p
ro2 ct o2 3.64
lsec rfout s1 56.6p
rsec s1 gnd 0.83                    ; Q 12 at 28 GHz
k1 lsec lo1 0.805
k2 lsec lo2 0.805
k3 lo1 lo2 0.6                      ; between the two halves of the primary, above 2 k1 k2 - 1
xcs rfout gnd cap_cmim w=9.37u l=9.37u ; 132 fF, tunes the secondary
.ends balun_out
