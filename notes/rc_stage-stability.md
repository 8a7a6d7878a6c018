# rc_stage: stability of the ribbon-cell stage

## Negative input conductance from the interstage coil
With the interstage coil in place, the lower collectors see an inductive load (about j19 ohm at 28 GHz
for L_dm of 110 pH). Through Cbc of the sixteen lower devices that puts a negative conductance on the
bases, about -10 mS differential at 40 GHz. The bare stage between the baluns therefore has a
differential Rollett K below 1 at every frequency from 1 to 60 GHz, and its common-mode two-port K was
-1 near 28 GHz.

- The differential mode is left to the baluns. Their Q-12 loss and band-pass shape give a
  differential K above 13 from 1 to 60 GHz at every corner, balun port to balun port.
- The common mode is measured between the baluns, so it is damped there. A capacitor from each
  side to a midpoint, with an rppd from the midpoint to ground, carries no differential current.
  Rppd in parallel with the capacitors keeps the common-mode conductance up at 1 GHz, where the cascode
  output is almost lossless and the tiny reverse transfer alone pulled K below 1. These networks were
  first inside rc_stage; once the stage was drawn they moved into the lumped passives (damping_in and
  damping_out), and x1 got one of its own (`notes/rc_stage-extracted-retune.md`).

## Neutralisation tried and removed
Cross-coupled cap_cmim of 14 fF from each lower collector to the opposite input cancelled most of the
negative differential conductance. In the common mode the same capacitors add to Cbc, and the
common-mode K at 60 GHz fell to -0.17 at ff_cold (0.56 with 9 fF). They were removed. Without them the
schematic's common-mode K was at least 2.1 at every corner, and the differential K with the baluns
still had wide margin. The drawn and extracted stage needs the x1 damping network as well
(`notes/rc_stage-cm-loop.md`).

## Transient start-up with alter
A drive sweep that changed the source amplitude with `alter @vrf[sin]` in a loop stopped at the first
time point with 'timestep too small' on the lower devices, and with gear and maxord set ngspice crashed.
Setting the amplitude through a parameter, with `alterparam` and `reset` before each `tran`, runs cleanly.
