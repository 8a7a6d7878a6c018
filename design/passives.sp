* RIBBON-CELL INTERSTAGE
* Lb is wound from x2b back to x1b, so with a positive K the differential current aids in both
* coils (L_dm = L(1+k)) and the common-mode current cancels (L_cm = L(1-k)).
* Each coil alone has Q 12 at 28 GHz (0.94 ohm), split into a DC part and a skin-effect branch
* whose resistance rises above 20 GHz.
.subckt ribbon_coils x1a x2a x1b x2b
la x1a sa1 64p                      ; L_dm 90 pH, omega L_dm I_peak near 0.19 V at 12 mA
ra sa1 sa2 0.375                    ; DC part, 40% of the loss at 28 GHz
rsa sa2 x2a 0.849                   ; skin effect, 0.563 ohm at 28 GHz
lsa sa2 x2a 6.75p                   ; skin-effect corner at 20 GHz
lb x2b sb1 64p                      ; L_dm 90 pH, omega L_dm I_peak near 0.19 V at 12 mA
rb sb1 sb2 0.375                    ; DC part, 40% of the loss at 28 GHz
rsb sb2 x1b 0.849                   ; skin effect, 0.563 ohm at 28 GHz
lsb sb2 x1b 6.75p                   ; skin-effect corner at 20 GHz
kab la lb 0.4                       ; coupling of a base line laid beside the collector line
.ends ribbon_coils

* INPUT BALUN
* Primary from rfin to ground, secondary split at the centre tap. The 2 nH primary steps the
* 50 ohm source up to the high-Q capacitive input of the lower array.
.subckt balun_in rfin gnd inp inn ct
lp rfin p1 2.0n
rp p1 gnd 29.3                      ; Q 12 at 28 GHz
ls1 inp s1 200p
rs1 s1 ct 2.93                      ; Q 12 at 28 GHz
ls2 s2 inn 200p
rs2 ct s2 2.93                      ; Q 12 at 28 GHz
k1 lp ls1 0.75
k2 lp ls2 0.75
k3 ls1 ls2 0.4                      ; between the two halves of the secondary
xcp rfin gnd cap_cmim w=2.1u l=2.1u ; 7 fF trim of the input match
.ends balun_in

* OUTPUT BALUN
* Primary split at the centre tap, which carries the stage supply. With k 0.8 and the
* collector-side capacitance it presents about 26 + j71 ohm differential, which with the stage's
* own output capacitance is a 200 ohm load line. The lower devices compress at a fixed base drive,
* so the output power at 1 dB compression follows the gain from their junctions to this load.
* A higher load line gains little more, because the balun loss and the upper devices' Vce
* (down to about 0.4 V at 1 dB compression with vcc at 1.9 V) then take the increase.
.subckt balun_out outp outn rfout gnd ct
lo1 outp o1 108p
ro1 o1 ct 1.58                      ; Q 12 at 28 GHz, carries half the collector DC
lo2 o2 outn 108p
ro2 ct o2 1.58                      ; Q 12 at 28 GHz, carries half the collector DC
lsec rfout s1 62p                   ; fewer secondary turns raise the load line to 200 ohm
rsec s1 gnd 0.91                    ; Q 12 at 28 GHz
k1 lsec lo1 0.8
k2 lsec lo2 0.8
k3 lo1 lo2 0.4                      ; between the two halves of the primary
xco outp outn cap_cmim w=2.1u l=2.1u ; 7 fF trim of the load line
xcs rfout gnd cap_cmim w=9.8u l=9.8u ; 145 fF, tunes the secondary
.ends balun_out
