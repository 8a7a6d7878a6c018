* rc_stage with two CE and one CB device a side, numbered as an extraction numbers them
.subckt rc_stage inp inn x1a x1b x2a x2b outp outn vbce vcb gcba gcbb rep
+ gnd
X0 net_b1 vbce gnd rppd l=50u w=0.5u b=0
X7 x1b net_b4 gnd gnd npn13g2 nx=1
X3 outp b2a x2a gnd npn13g2 nx=1
X12 rep net_b9 gnd gnd npn13g2 nx=1
X4 x1a net_b1 gnd gnd npn13g2 nx=1
X20 gnd gnd gnd gnd npn13g2 nx=1
X5 outn b2b x2b
+ gnd npn13g2 nx=1
X9 x1a net_b2 gnd gnd npn13g2 nx=1 ; second CE of side a
X11 x1b net_b3 gnd gnd npn13g2 nx=1
X2 b2a gcba cap_cmim l=16u w=16u
Cw0 x1a gnd 1.2e-14
.ends rc_stage

.subckt cb_bias vcc gnd vcb
XQ1 vcb vcb gnd gnd npn13G2 Nx=1
.ends cb_bias
