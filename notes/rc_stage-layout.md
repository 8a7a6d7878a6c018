# rc_stage: drawing the stage

The stage is drawn by `layout/rc_stage.py`. The failures below were met on the way to a clean DRC
and an LVS match, and each fix is in the script or the schematic.

## Damping resistors below the least rppd length
The common-mode damping resistors xrim (w 20 um, l 0.4 um) and xrom (w 10 um, l 0.26 um) were
shorter than the least rppd length of 0.5 um, the PCell's Lmin and the DRC deck's least SalBlock
length (Rppd.e). They could not be drawn clean. Both are now 0.5 um long, and their widths were
raised to 23 um and 14.5 um to keep the resistance. An operating point with the kit's typical models
gave 8.70 ohm against 8.70 ohm for xrim and 13.79 ohm against 13.76 ohm for xrom.

## Base cuts crowding the emitter
The first drawing put a 0.4 um pad on both metals of each pair of Via1 cuts on an npn13G2 base
strip. The pads came within 0.16 um of the emitter's Metal1 and Metal2 (M1.b and M2.b ask 0.18 um
and 0.21 um) at all 80 bases. The cuts now have no pad of their own, because the base strip and the
0.8 um Metal2 base wire already enclose them.

## Top plate of cap_cmim
The PCell insets its TopMetal1 plate by a margin that depends on the size: 0.35 um at 7 um, 0.08 um
at 11.5 um and 0.44 um at 16 um. The two 11.5 um input damping caps, placed 1.2 um apart, left
1.36 um between their plates against the 1.64 um of TM1.b. They are now 1.8 um apart.

## Cuts off the grid
The emitter pad of the kit's npn13G2 cell is centred 7.5 nm above the cell's origin, and via arrays
centred on it fell off the 5 nm grid. The arrays are now centred on the origin, and every rectangle
of the script is rounded to the grid.

## Wiring capacitance at x1
The first clean drawing extracted 81 fF on each x1, 54 fF of it to gnd, against the 5 fF that the
schematic's wire loads had estimated. The emitter strap's Metal3 to Metal5 ran to 1.5 um below the
collector stacks, and the collector risers were as wide as the cell's collector strip (1.95 um).
We pulled the strap's lower metals back by 1.5 um, narrowed its TopMetal1 to 5 um and the risers to
0.9 um (twice what the 0.44 mA of a device needs on Metal1), and moved the stacks and the x1 strap up
by 0.5 um. Each x1 now carries 64 fF, 37 fF of it to gnd.

## Output strap over the CB base decoupling
The output strap (TopMetal2) first ran over the TopMetal1 top plates of the CB decoupling caps, which
are the CB bases, and the base risers rose under it. That put 18 fF from each output to its CB base
and 14 fF to x2. With the extracted stage in the amplifier's common-mode bench (the models
configuration given rc_stage's layout, run by hand), the common-mode Rollett K at tt fell from 2.2 on
the schematic to 0.28 at 60 GHz. The decoupling row now sits about 5 um above the output strap, the
base risers climb on Metal2 and reach TopMetal1 only above it, and the x2 stacks reach TopMetal2
below the CB row, 7.7 um from the output strap. The coupling is now 2.4 fF to
the base and 9.4 fF to x2, and the common-mode K is 1.63 at tt, 1.55 at ff_hot, 1.82 at ss_cold and
2.40 at ss_hot.

It is still 0.33 at ff_cold (1.95 on the schematic). Taking single groups of capacitors out of the
extracted netlist at ff_cold shows that x1's capacitance to gnd weighs most (without it K is 1.09),
followed by x1 to x2, the CB bases to gnd, gcba and gcbb to gnd, and the outputs to x2 and to the
bases (0.47 to 0.52 each without it). None of these alone brings K back to the schematic's value, so
the common-mode damping or the coils must be retuned against the extracted core. That has not been
done here.

## Gain of the extracted stage
The configuration of the drawn stage gives 16.5 dB of S21 at tt, 12.2 dB at ss_hot, 14.4 dB at
ss_cold, 20.7 dB at ff_cold and 18.2 dB at ff_hot, against 19.3 dB at tt for the same bench on the
schematic without its wire loads. S11 at tt moves from -6.4 dB to -14.3 dB. The coils and baluns are
still tuned for the schematic.

The drive bench at tt, run by hand with the extracted stage, gave an OP1dB of 5.55 dBm against the
specification's 6 dBm (8.50 dBm on the schematic), a peak PAE of 19.8%, 1.43 deg of AM-PM and a lower
Vce peak of 1.07 V. The lower devices compress at a fixed base drive, so OP1dB falls with the gain
that the untuned extraction loses. That run took 16.5 minutes on one core, against 8 to 11 minutes
for the schematic.
