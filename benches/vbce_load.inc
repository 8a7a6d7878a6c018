* VBCE LOAD
* The stage's 32 and the replica's 24 ballasted emitters. Every collector sits at the cascode node,
* as the CB devices hold them.
vstage x2 0 0.75
vreplica xr 0 0.75
xrbs0 bs0 vbce 0 rppd w=0.5u l=35u b=0
xqs0 x2 bs0 0 0 npn13G2 Nx=1
xrbs1 bs1 vbce 0 rppd w=0.5u l=35u b=0
xqs1 x2 bs1 0 0 npn13G2 Nx=1
xrbs2 bs2 vbce 0 rppd w=0.5u l=35u b=0
xqs2 x2 bs2 0 0 npn13G2 Nx=1
xrbs3 bs3 vbce 0 rppd w=0.5u l=35u b=0
xqs3 x2 bs3 0 0 npn13G2 Nx=1
xrbs4 bs4 vbce 0 rppd w=0.5u l=35u b=0
xqs4 x2 bs4 0 0 npn13G2 Nx=1
xrbs5 bs5 vbce 0 rppd w=0.5u l=35u b=0
xqs5 x2 bs5 0 0 npn13G2 Nx=1
xrbs6 bs6 vbce 0 rppd w=0.5u l=35u b=0
xqs6 x2 bs6 0 0 npn13G2 Nx=1
xrbs7 bs7 vbce 0 rppd w=0.5u l=35u b=0
xqs7 x2 bs7 0 0 npn13G2 Nx=1
xrbs8 bs8 vbce 0 rppd w=0.5u l=35u b=0
xqs8 x2 bs8 0 0 npn13G2 Nx=1
xrbs9 bs9 vbce 0 rppd w=0.5u l=35u b=0
xqs9 x2 bs9 0 0 npn13G2 Nx=1
xrbs10 bs10 vbce 0 rppd w=0.5u l=35u b=0
xqs10 x2 bs10 0 0 npn13G2 Nx=1
xrbs11 bs11 vbce 0 rppd w=0.5u l=35u b=0
xqs11 x2 bs11 0 0 npn13G2 Nx=1
xrbs12 bs12 vbce 0 rppd w=0.5u l=35u b=0
xqs12 x2 bs12 0 0 npn13G2 Nx=1
xrbs13 bs13 vbce 0 rppd w=0.5u l=35u b=0
xqs13 x2 bs13 0 0 npn13G2 Nx=1
xrbs14 bs14 vbce 0 rppd w=0.5u l=35u b=0
xqs14 x2 bs14 0 0 npn13G2 Nx=1
xrbs15 bs15 vbce 0 rppd w=0.5u l=35u b=0
xqs15 x2 bs15 0 0 npn13G2 Nx=1
xrbs16 bs16 vbce 0 rppd w=0.5u l=35u b=0
xqs16 x2 bs16 0 0 npn13G2 Nx=1
xrbs17 bs17 vbce 0 rppd w=0.5u l=35u b=0
xqs17 x2 bs17 0 0 npn13G2 Nx=1
xrbs18 bs18 vbce 0 rppd w=0.5u l=35u b=0
xqs18 x2 bs18 0 0 npn13G2 Nx=1
xrbs19 bs19 vbce 0 rppd w=0.5u l=35u b=0
xqs19 x2 bs19 0 0 npn13G2 Nx=1
xrbs20 bs20 vbce 0 rppd w=0.5u l=35u b=0
xqs20 x2 bs20 0 0 npn13G2 Nx=1
xrbs21 bs21 vbce 0 rppd w=0.5u l=35u b=0
xqs21 x2 bs21 0 0 npn13G2 Nx=1
xrbs22 bs22 vbce 0 rppd w=0.5u l=35u b=0
xqs22 x2 bs22 0 0 npn13G2 Nx=1
xrbs23 bs23 vbce 0 rppd w=0.5u l=35u b=0
xqs23 x2 bs23 0 0 npn13G2 Nx=1
xrbs24 bs24 vbce 0 rppd w=0.5u l=35u b=0
xqs24 x2 bs24 0 0 npn13G2 Nx=1
xrbs25 bs25 vbce 0 rppd w=0.5u l=35u b=0
xqs25 x2 bs25 0 0 npn13G2 Nx=1
xrbs26 bs26 vbce 0 rppd w=0.5u l=35u b=0
xqs26 x2 bs26 0 0 npn13G2 Nx=1
xrbs27 bs27 vbce 0 rppd w=0.5u l=35u b=0
xqs27 x2 bs27 0 0 npn13G2 Nx=1
xrbs28 bs28 vbce 0 rppd w=0.5u l=35u b=0
xqs28 x2 bs28 0 0 npn13G2 Nx=1
xrbs29 bs29 vbce 0 rppd w=0.5u l=35u b=0
xqs29 x2 bs29 0 0 npn13G2 Nx=1
xrbs30 bs30 vbce 0 rppd w=0.5u l=35u b=0
xqs30 x2 bs30 0 0 npn13G2 Nx=1
xrbs31 bs31 vbce 0 rppd w=0.5u l=35u b=0
xqs31 x2 bs31 0 0 npn13G2 Nx=1
xrbr0 br0 vbce 0 rppd w=0.5u l=35u b=0
xqr0 xr br0 0 0 npn13G2 Nx=1
xrbr1 br1 vbce 0 rppd w=0.5u l=35u b=0
xqr1 xr br1 0 0 npn13G2 Nx=1
xrbr2 br2 vbce 0 rppd w=0.5u l=35u b=0
xqr2 xr br2 0 0 npn13G2 Nx=1
xrbr3 br3 vbce 0 rppd w=0.5u l=35u b=0
xqr3 xr br3 0 0 npn13G2 Nx=1
xrbr4 br4 vbce 0 rppd w=0.5u l=35u b=0
xqr4 xr br4 0 0 npn13G2 Nx=1
xrbr5 br5 vbce 0 rppd w=0.5u l=35u b=0
xqr5 xr br5 0 0 npn13G2 Nx=1
xrbr6 br6 vbce 0 rppd w=0.5u l=35u b=0
xqr6 xr br6 0 0 npn13G2 Nx=1
xrbr7 br7 vbce 0 rppd w=0.5u l=35u b=0
xqr7 xr br7 0 0 npn13G2 Nx=1
xrbr8 br8 vbce 0 rppd w=0.5u l=35u b=0
xqr8 xr br8 0 0 npn13G2 Nx=1
xrbr9 br9 vbce 0 rppd w=0.5u l=35u b=0
xqr9 xr br9 0 0 npn13G2 Nx=1
xrbr10 br10 vbce 0 rppd w=0.5u l=35u b=0
xqr10 xr br10 0 0 npn13G2 Nx=1
xrbr11 br11 vbce 0 rppd w=0.5u l=35u b=0
xqr11 xr br11 0 0 npn13G2 Nx=1
xrbr12 br12 vbce 0 rppd w=0.5u l=35u b=0
xqr12 xr br12 0 0 npn13G2 Nx=1
xrbr13 br13 vbce 0 rppd w=0.5u l=35u b=0
xqr13 xr br13 0 0 npn13G2 Nx=1
xrbr14 br14 vbce 0 rppd w=0.5u l=35u b=0
xqr14 xr br14 0 0 npn13G2 Nx=1
xrbr15 br15 vbce 0 rppd w=0.5u l=35u b=0
xqr15 xr br15 0 0 npn13G2 Nx=1
xrbr16 br16 vbce 0 rppd w=0.5u l=35u b=0
xqr16 xr br16 0 0 npn13G2 Nx=1
xrbr17 br17 vbce 0 rppd w=0.5u l=35u b=0
xqr17 xr br17 0 0 npn13G2 Nx=1
xrbr18 br18 vbce 0 rppd w=0.5u l=35u b=0
xqr18 xr br18 0 0 npn13G2 Nx=1
xrbr19 br19 vbce 0 rppd w=0.5u l=35u b=0
xqr19 xr br19 0 0 npn13G2 Nx=1
xrbr20 br20 vbce 0 rppd w=0.5u l=35u b=0
xqr20 xr br20 0 0 npn13G2 Nx=1
xrbr21 br21 vbce 0 rppd w=0.5u l=35u b=0
xqr21 xr br21 0 0 npn13G2 Nx=1
xrbr22 br22 vbce 0 rppd w=0.5u l=35u b=0
xqr22 xr br22 0 0 npn13G2 Nx=1
xrbr23 br23 vbce 0 rppd w=0.5u l=35u b=0
xqr23 xr br23 0 0 npn13G2 Nx=1
