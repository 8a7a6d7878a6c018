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

The extracted stage gives 15.6 dB of S21 at tt in the configuration of the drawn stage, against
19.3 dB for the same bench on the schematic without its wire loads, and S11 moves from -6.4 dB to
-14.4 dB. The coils and baluns are still tuned for the schematic.
