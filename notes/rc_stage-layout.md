# rc_stage: drawing the stage

The stage is drawn by `layout/rc_stage.py`, which `make layout` runs. It writes
`build/rc_stage.gds` and the picture `doc/rc_stage_layout.png`, and prints the estimates of the RF
buses given below. Half a is drawn to the left of the centre line and half b is its mirror image.

## Floorplan
Each half has one CE row of 30 npn13G2 cells at the cell's 6.7 um pitch: a dummy, four groups of
seven (stage, replica, stage, replica, stage, replica, stage), then a dummy. Every group is symmetric
about its own centre, so the twelve replica emitters of a half have the same centroid as its sixteen
stage emitters. Below the row lies one ballast array of 30 rppd, dummies included, all 50 um long and
all running upward from vbce.

- The ten CB devices of a half sit over the middle of the CE row (columns 9 to 13 and 16 to 20), five
  each side of the coil feed. Their TopMetal2 x2 bus (76 um) lies over the TopMetal1 x1 bus.
- x1 and x2 leave the row at its middle as a stacked pair and run up between the CB devices and the
  decoupling caps to the top edge, where both ports are. Where the pair passes under the output
  strap, x2 drops to TopMetal1 and x1 to Metal5, side by side.
- The output strap (TopMetal2) runs from the damping caps at the centre line, where its port is, to
  the outermost CB device. It crosses the coil feed.
- The eight 385 fF decoupling caps of a half sit above the output strap, four each side of the feed.
  Base risers climb on Metal2 at every CB cell edge and reach TopMetal1 only above the strap, so no
  output metal lies over a CB base.
- The gcb strap (Metal5, the caps' bottom plates) passes under the feed on Metal2 and has a pin at
  each end.
- The emitter strap carries the gnd pin along its whole length on TopMetal1, so that the chip's ground
  plane can be tied to it anywhere. Every port has a pin-purpose shape and a label, as the kit's own
  cells have.
- rep runs on Metal3 (2.7 um for the 5.3 mA of a half's replica) between the emitter strap and x1.
  The x1 risers are narrowed to 0.5 um where they cross it.

## Bus inductance
Extraction gives no inductance, so the script prints an estimate for every RF bus. A bus with taps
spread along it is counted at a third of its partial self-inductance when fed from one end and at a
twelfth when fed from the middle or from both ends. A feed without taps counts in full. The table is
for half a, and half b is the same.

| bus | metal | length (um) | width (um) | fed | self (pH) | effective (pH) |
|---|---|---|---|---|---|---|
| x1a | TopMetal1 | 182.9 | 4.0 | middle | 168.6 | 14.1 |
| x2a | TopMetal2 | 75.7 | 7.6 | middle | 47.8 | 4.0 |
| x1a feed | TopMetal1 | 44.2 | 6.7 | no taps | 24.9 | 24.9 |
| x2a feed | TopMetal2 | 41.0 | 6.0 | no taps | 22.2 | 22.2 |
| outp feed | TopMetal2 | 90.7 | 8.0 | no taps | 59.9 | 59.9 |
| outp taps | TopMetal2 | 75.7 | 8.0 | port end | 47.3 | 15.8 |
| gcba strap | Metal5 | 150.5 | 17.2 | both ends | 100.4 | 8.4 |
| emitter strap (both halves) | TopMetal1 | 461.4 | 5.0 | along its pin | 496.6 | |

For the stacked x1/x2 pair the mutual inductance is taken for filaments at the centre distance of
the two metals (5.3 um in the kit's typical stack), and the loop value is L1 + L2 - 2M for equal and
opposite currents.

| section | length (um) | L1 (pH) | L2 (pH) | M (pH) | loop (pH) | effective loop (pH) |
|---|---|---|---|---|---|---|
| over the CB row, fed from the middle | 75.7 | 56.4 | 47.8 | 36.2 | 31.9 | 2.7 |
| feed | 41.0 | 22.5 | 22.2 | 15.3 | 14.1 | 14.1 |

The feed is counted as TopMetal1 under TopMetal2 over its whole length, although x1 is on Metal5
for 27 um of it. Note that the middle feed does not lower the sum seen by the interstage coil. By the
same formulas the first drawing's pair (165 um, every CB device over a CE device, fed from the inner
end) had an effective loop of 19 pH, and the outputs 52 pH. Here x1 alone (14.1 pH) plus x2 alone
(4.0 pH), less twice the mutual over the CB row (2 x 3.0 pH), plus the feed loop (14.1 pH) and the 3 um
by which x1's feed is longer (2.4 pH) give about 29 pH, and an output gives 76 pH. With the CB
devices at the middle of the row, the outer parts of x1 have no x2 above them, and the feed and the
output must travel to the top edge and to the centre line.

## Extracted capacitance
From `build/extracted/rc_stage.spice` (Magic, capacitance only), for half a. Half b is the same.
The first drawing's figures are from its own schematic, which had 16 CB devices a side and 8
replica emitters a row.

| net | total (fF) | to gnd | to x1 | to x2 | to the output | to the CB base | to gcb | to rep | first drawing, total |
|---|---|---|---|---|---|---|---|---|---|
| x1a | 63.0 | 39.2 | | 11.0 | 0.44 | 3.8 | 2.8 | 5.5 | 63.5 |
| x2a | 36.6 | 10.8 | 11.0 | | 6.6 | 7.5 | 0.21 | 0.38 | 55.8 |
| outp | 37.0 | 23.6 | 0.44 | 6.6 | | 2.8 | | | 48.0 |
| b2a (CB bases) | 68.1 | 43.3 | 3.8 | 7.5 | 2.8 | | 10.5 | | 65.2 |
| gcba | 47.8 | 34.4 | 2.8 | 0.21 | | 10.5 | | | 37.9 |

The output also has 1.8 fF to mo and 0.96 fF to outn. Nothing couples gcba to gcbb, or b2a to b2b,
in the extracted netlist.

## Gain of the extracted stage
`signoff run signoff/rc_stage.toml -j 3` on this drawing gave S21 at 28 GHz of 17.9 dB at tt,
13.9 dB at ss_hot, 16.0 dB at ss_cold, 20.9 dB at ff_cold and 18.6 dB at ff_hot. The same bench
printed S11 of -16.0 dB at tt and -11.2 dB at ff_cold, and a differential K of at least 6.3. The
common-mode K and the drive bench have not been run on this drawing. The first drawing's figures
below were taken with the earlier schematic and are kept for reference only.

The configuration of the first drawing gave 16.5 dB of S21 at tt, 12.2 dB at ss_hot, 14.4 dB at
ss_cold, 20.7 dB at ff_cold and 18.2 dB at ff_hot, against 19.3 dB at tt for the same bench on the
schematic without its wire loads. S11 at tt moved from -6.4 dB to -14.3 dB. The drive bench at tt,
run by hand with that extracted stage, gave an OP1dB of 5.55 dBm against the specification's 6 dBm
(8.50 dBm on the schematic), a peak PAE of 19.8%, 1.43 deg of AM-PM and a lower Vce peak of 1.07 V.
The lower devices compress at a fixed base drive, so OP1dB falls with the gain that the untuned
extraction loses. That run took 16.5 minutes on one core, against 8 to 11 minutes for the schematic.

## Failures met on the way
Each failure below was met on the way to a clean DRC and an LVS match, and each fix is in the script
or the schematic.

### Damping resistors below the least rppd length
The common-mode damping resistors xrim (w 20 um, l 0.4 um) and xrom (w 10 um, l 0.26 um) were
shorter than the least rppd length of 0.5 um, the PCell's Lmin and the DRC deck's least SalBlock
length (Rppd.e). They could not be drawn clean. Both are now 0.5 um long, and their widths were
raised to 23 um and 14.5 um to keep the resistance. An operating point with the kit's typical models
gave 8.70 ohm against 8.70 ohm for xrim and 13.79 ohm against 13.76 ohm for xrom.

### Base cuts crowding the emitter
The first drawing put a 0.4 um pad on both metals of each pair of Via1 cuts on an npn13G2 base
strip. The pads came within 0.16 um of the emitter's Metal1 and Metal2 (M1.b and M2.b ask 0.18 um
and 0.21 um) at all 80 bases. The cuts now have no pad of their own, because the base strip and the
0.8 um Metal2 base wire already enclose them.

### Top plate of cap_cmim
The PCell insets its TopMetal1 plate by a margin that depends on the size: 0.35 um at 7 um, 0.08 um
at 11.5 um and 0.44 um at 16 um. The two 11.5 um input damping caps, placed 1.2 um apart, left
1.36 um between their plates against the 1.64 um of TM1.b. They are now 1.8 um apart.

### Cuts off the grid
The emitter pad of the kit's npn13G2 cell is centred 7.5 nm above the cell's origin, and via arrays
centred on it fell off the 5 nm grid. The arrays are now centred on the origin, and every rectangle
of the script is rounded to the grid.

### Wiring capacitance at x1, first drawing
The first clean drawing extracted 81 fF on each x1, 54 fF of it to gnd, against the 5 fF that the
schematic's wire loads had estimated. The emitter strap's Metal3 to Metal5 ran to 1.5 um below the
collector stacks, and the collector risers were as wide as the cell's collector strip (1.95 um).
We pulled the strap's lower metals back by 1.5 um, narrowed its TopMetal1 to 5 um and the risers to
0.9 um, and moved the stacks and the x1 strap up by 0.5 um. Each x1 then carried 64 fF, 37 fF of it
to gnd.

### Wiring capacitance at x1, coil feed at the middle
The first clean drawing with the feed at the middle extracted 77.9 fF on each x1, against the first
drawing's 64 fF. The feed added capacitance to gcb (6.6 fF, x1's TopMetal1 over the gcb Metal5),
to x2 (the crossing stacked x1's Metal5 under x2's TopMetal1 with 0.85 um of oxide) and to the CB
base strap, which ran beside x1 and under the feed. These changes brought it to 63.0 fF:

- gcb passes under the feed on Metal2 instead of Metal5, and x1's coupling to it fell from 6.6 fF
  to 3.0 fF.
- In the crossing x1 and x2 run side by side, and x2 is 3 um wide there (about 3 fF less from x1
  to x2). x2 no longer shields x1 from the output there, and the output's coupling to x1 rose from
  0.35 fF to 0.44 fF.
- rep moved from Metal2 under the x1 bus to Metal3 beside the emitter strap, whose Metal3 now stops
  at the emitter pads, and the x1 risers are 0.5 um wide where they cross it.
- The x1 bus is 4 um wide (was 5.9 um) and x2 7.6 um (was 9.6 um), which raises their estimated
  self-inductance by 6% and 6%.
- The CB base strap moved 2 um up, away from x1.

Widening the output feed downward to 12 um would have saved 6 pH, but it added 0.21 fF from the
output to x1 and was not kept.

### Output strap over the CB base decoupling
The output strap (TopMetal2) of the first drawing first ran over the TopMetal1 top plates of the CB
decoupling caps, which are the CB bases, and the base risers rose under it. That put 18 fF from each
output to its CB base and 14 fF to x2. With the extracted stage in the amplifier's common-mode bench
(the models configuration given rc_stage's layout, run by hand), the common-mode Rollett K at tt fell
from 2.2 on the schematic to 0.28 at 60 GHz. The decoupling row then moved about 5 um above the
output strap, with the base risers climbing on Metal2 and reaching TopMetal1 only above it, and the
x2 stacks reaching TopMetal2 below the CB row, 7.7 um from the output strap. The coupling became
2.4 fF to the base and 9.4 fF to x2, and the common-mode K 1.63 at tt, 1.55 at ff_hot, 1.82 at
ss_cold and 2.40 at ss_hot. The present drawing keeps the same order (2.8 fF to the base and 6.6 fF
to x2).

On the first drawing the common-mode K was still 0.33 at ff_cold (1.95 on the schematic). Taking
single groups of capacitors out of the extracted netlist at ff_cold showed that x1's capacitance to
gnd weighed most (without it K was 1.09), followed by x1 to x2, the CB bases to gnd, gcba and gcbb to
gnd, and the outputs to x2 and to the bases (0.47 to 0.52 each without it). None of these alone
brought K back to the schematic's value, so the common-mode damping or the coils must be retuned
against the extracted core. That has not been done, and the present drawing has not been run in the
common-mode bench.

### Base riser beside a decoupling cap
A base riser's TopMetal1 stopped 0.55 um short of the next cap's MIM (MIM.e asks 0.6 um) where it
rose under the gap between two caps. The caps now start 5.85 um from the feed's centre line and the
risers are 1.64 um wide, so that every riser lies wholly under one cap.

### Riser ending at the cap's corner
A riser that ended 0.25 um above the lower edge of the caps' TopMetal1 plate, and stuck out 0.32 um
past its inner edge, left a step narrower than 1.64 um (TM1.a). The risers now run 2 um into the
plate.

### TopVia1 pad beside the feed
x1's TopVia1 arrays sit off centre, beside x2's crossing, and their TopMetal1 pad stuck out 0.64 um
past x1's TopMetal1, leaving a 1.2 um notch above the x1 bus (TM1.b). x1's TopMetal1 in the feed is
now 0.7 um wider on that side.

### rep shorted to gnd
After rep moved to Metal3, LVS found rep and gnd shorted. The centre's Metal3 from the input damping
resistor to the emitter strap still reached the strap's old top edge and crossed rep. It now stops
at the emitter pads like the strap.
