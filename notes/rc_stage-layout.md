# rc_stage: drawing the stage

The stage is drawn by `layout/rc_stage.py`, which `make layout` runs. It writes
`build/rc_stage.gds` and the picture `doc/rc_stage_layout.png`, and prints the estimates of the RF
buses given below. Half a is drawn to the left of the centre line and half b is its mirror image.

## Floorplan
Each half has one CE row of 30 npn13G2 cells at the cell's 6.7 um pitch: a dummy, four groups of
seven (stage, replica, stage, replica, stage, replica, stage), then a dummy. Every group is symmetric
about its own centre, so the twelve replica emitters of a half have the same centroid as its sixteen
stage emitters. Below the row lies one ballast array of 30 rppd, dummies included, all 35 um long and
all running upward from vbce.

Every RF port of a half is fed at the middle of that half, over the middle of its CE row, and lies on
top metal at the top or bottom edge of the cell, so that a balun or a coil can land on it with no lead.
Every input and output strap ends at its last tap. The common-mode damping networks of the ports are
not drawn in this cell. They sit in the lumped passives (damping_in and damping_out in
`design/passives.sp`), together with an estimate of the line that reaches them. The top edge of the
cell is the top of the decoupling caps.

- The input strap (TopMetal1, on the plates of the 16 input caps) is fed at its middle by a 30 um
  TopMetal2 feed that runs down over the ballast array to the lower edge, where the input port is.
- The ten CB devices of a half sit over the middle of the CE row (columns 9 to 13 and 16 to 20), five
  each side of the coil feed. Their TopMetal2 x2 bus (76 um) lies over the TopMetal1 x1 bus.
- x1 and x2 leave the row at its middle as a stacked pair and run up between the CB devices and the
  decoupling caps to the top edge, where both ports are. Where the pair passes under the output
  strap, x2 drops to TopMetal1 and x1 to Metal5, side by side.
- The output strap (TopMetal2, 5 um) spans the CB row. Its 6 um feed leaves it 12.5 um from the
  middle, on the side of the centre line, and rises to the output port at the top edge beside the
  x1/x2 ports. That side was chosen to shorten the stub that once ran on to a damping network at the
  centre line. The feed stays there, because moving it would move the inner decoupling caps and the
  output port.
- The eight 385 fF decoupling caps of a half sit above the output strap, four each side of the
  feeds. The inner group starts 19.25 um from the coil feed's centre line to stand clear of the
  output feed, and the outer group 5.85 um. Base risers climb on Metal2 at the CB cell edges and reach
  TopMetal1 only above the strap, so no output metal lies over a CB base. The two risers that would
  sit under the output feed are left out, so ten risers remain.
- The gcb strap (Metal5, the caps' bottom plates) crosses under the feeds on Metal2, 6 um wide at
  the middle of its height, and has a pin at each end. It is fed from both ends, so little current
  crosses at the middle.
- The emitter strap carries the gnd pin along its whole length on TopMetal1, so that the chip's ground
  plane can be tied to it anywhere. Every port has a pin-purpose shape and a label, as the kit's own
  cells have.
- rep runs on Metal3 (2.7 um for the 5.3 mA of a half's replica) between the emitter strap and x1.
  The x1 risers are narrowed to 0.5 um where they cross it.

| port | metal | place |
|---|---|---|
| inp, inn | TopMetal2 | lower edge, middle of its half, 30 um wide |
| x1a, x1b | TopMetal1 | top edge, middle of its half, under x2 |
| x2a, x2b | TopMetal2 | top edge, middle of its half, over x1 |
| outp, outn | TopMetal2 | top edge, 12.5 um from the middle toward the centre line, 6 um wide |
| gcba, gcbb | Metal5 | both ends of the gcb strap |
| gnd | TopMetal1 | along the whole emitter strap |
| vbce | Metal2 | lower rail, at the centre line |
| vcb | Metal1 | centre line, between the CB base feed resistors |
| rep | Metal3 | centre line |

## Bus inductance
Extraction gives no inductance, so the script prints an estimate for every RF bus. A bus with taps
spread along it is counted at a third of its partial self-inductance when fed from one end and at a
twelfth when fed from the middle or from both ends. A feed that lands a distance a from the middle
adds (a/l)^2 of it. A feed without taps counts in full. The table is for half a, and half b is the
same.

| bus | metal | length (um) | width (um) | fed | self (pH) | effective (pH) |
|---|---|---|---|---|---|---|
| inp taps | TopMetal1 | 187.9 | 6.3 | middle | 162.1 | 13.5 |
| inp feed | TopMetal2 | 57.4 | 30.0 | no taps | 20.0 | 20.0 |
| x1a | TopMetal1 | 182.9 | 4.0 | middle | 168.6 | 14.1 |
| x2a | TopMetal2 | 75.7 | 7.6 | middle | 47.8 | 4.0 |
| x1a feed | TopMetal1 | 39.2 | 6.7 | no taps | 21.2 | 21.2 |
| x2a feed | TopMetal2 | 36.0 | 6.0 | no taps | 18.6 | 18.6 |
| outp taps | TopMetal2 | 75.7 | 5.0 | 12.5 um off middle | 52.1 | 5.8 |
| outp feed | TopMetal2 | 23.3 | 6.0 | no taps | 10.0 | 10.0 |
| gcba strap | Metal5 | 163.9 | 17.2 | both ends | 112.1 | 9.3 |
| emitter strap (both halves) | TopMetal1 | 461.4 | 5.0 | along its pin | 496.6 | |

The line from each port to its damping network lies outside the cell, and its inductance is
carried in `design/passives.sp`. In this drawing inp and inn lie 261 um apart, centre to centre, and
outp and outn 236 um apart.

Taking the damping networks out shortens no bus in the table. It empties the centre channel below
the CB base feed resistors, and closing the channel would shorten only the emitter strap and the
vbce rail. We kept the channel, because closing it would move every port of the cell.

For the stacked x1/x2 pair the mutual inductance is taken for filaments at the centre distance of
the two metals (5.3 um in the kit's typical stack), and the loop value is L1 + L2 - 2M for equal and
opposite currents.

| section | length (um) | L1 (pH) | L2 (pH) | M (pH) | loop (pH) | effective loop (pH) |
|---|---|---|---|---|---|---|
| over the CB row, fed from the middle | 75.7 | 56.4 | 47.8 | 36.2 | 31.9 | 2.7 |
| feed | 36.0 | 18.8 | 18.6 | 12.6 | 12.1 | 12.1 |

The feed is counted as TopMetal1 under TopMetal2 over its whole length, although x1 is on Metal5
for 24 um of it. Note that the middle feed does not lower the sum seen by the interstage coil. Here
x1 alone (14.1 pH) plus x2 alone (4.0 pH), less twice the mutual over the CB row (2 x 3.0 pH), plus
the feed loop (12.1 pH) and the 3.2 um by which x1's feed is longer (2.4 pH) give about 27 pH, against
29 pH in the drawing that fed every port from the centre line. The pair cannot be shortened further
without moving the decoupling caps, whose top edge sets the port's place. The caps stay over the CB
row to hold the CB bases at low impedance.

From port to taps the input now sees about 34 pH (feed and middle-fed taps) and the output about
16 pH, against 72 pH and 76 pH when both were fed from the centre line.

## Extracted capacitance
From `build/extracted/rc_stage.spice` (Magic, capacitance only), for half a. Half b is the same.
The last column is the previous drawing, whose straps ran on to the damping networks at the centre
line.

| net | total (fF) | to gnd | to x1 | to x2 | to the output | to the CB base | to gcb | to rep | previous drawing, total |
|---|---|---|---|---|---|---|---|---|---|
| inp | 55.0 | 34.6 | | | | | | | 67.6 |
| x1a | 60.2 | 39.9 | | 10.7 | 0.44 | 2.3 | 1.04 | 5.5 | 60.2 |
| x2a | 35.4 | 10.3 | 10.7 | | 6.95 | 6.9 | 0.13 | 0.38 | 35.4 |
| outp | 25.1 | 14.9 | 0.44 | 6.95 | | 2.37 | 0.49 | | 36.3 |
| b2a (CB bases) | 60.2 | 38.2 | 2.3 | 6.9 | 2.37 | | 10.2 | | 60.4 |
| gcba | 44.1 | 32.2 | 1.04 | 0.13 | 0.49 | 10.2 | | | 44.2 |

The input's remaining 20.4 fF is 19.2 fF to the CE bases under and beside the input caps and 1.2 fF
to the ballast array under the feed. The input lost 8.5 fF to gnd and its 2.2 fF to mi and 1.4 fF to
inn with the stub. The output lost 7.9 fF to gnd and its couplings to mo, mc and outn. Nothing
couples one half to the other in the extracted netlist.

## Gain of the extracted stage
`signoff run signoff/rc_stage.toml`, in the CI run (`.ci/run` on a clean clone) of the commit that
carries the present passives, gave these figures from the sp bench.

| corner | S21 at 28 GHz (dB) | S11 at 28 GHz (dB) | least K, 1 to 60 GHz |
|---|---|---|---|
| tt | 19.21 | -12.1 | 4.75 |
| ss_hot | 13.96 | -10.5 | 6.39 |
| ss_cold | 16.45 | -10.9 | 5.30 |
| ff_cold | 22.87 | -18.0 | 3.17 |
| ff_hot | 20.23 | -14.1 | 4.46 |

The run carries the present bus estimates in the passives (34 pH input, 16 pH output, 35 pH on x1
and 23 pH on x2), the damping networks with their 100 pH and 95 pH lines and the x1 damping
(`notes/rc_stage-extracted-retune.md`). An earlier drawing, which fed every port from the centre
line, gave 9.39 dB at tt and -3.8 dB of S11 with the damping inside the cell and the older bus
estimates (72 pH input, 76 pH output, 39 pH on x1 and 26 pH on x2).

## Failures met on the way
Each failure below was met on the way to a clean DRC and an LVS match, and each fix is in the script
or the schematic. The damping resistors, the damping caps' top plates and the short from rep to gnd
concern the damping networks that were once drawn at the centre line. The drawing without them
passed DRC and LVS at its first run.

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
ss_cold and 2.40 at ss_hot. The present drawing keeps the same order (2.4 fF to the base and 7.0 fF
to x2).

On the first drawing the common-mode K was still 0.33 at ff_cold (1.95 on the schematic). Taking
single groups of capacitors out of the extracted netlist at ff_cold showed that x1's capacitance to
gnd weighed most (without it K was 1.09), followed by x1 to x2, the CB bases to gnd, gcba and gcbb to
gnd, and the outputs to x2 and to the bases (0.47 to 0.52 each without it). None of these alone
brought K back to the schematic's value, so the common-mode damping or the coils must be retuned
against the extracted core. On the present drawing that retune is the x1 damping network of
`design/passives.sp` (`notes/rc_stage-extracted-retune.md`), and the cm bench gives a common-mode K
of at least 1.63 (ff_cold) at every corner in the CI run.

### Base riser beside a decoupling cap
A base riser's TopMetal1 stopped 0.55 um short of the next cap's MIM (MIM.e asks 0.6 um) where it
rose under the gap between two caps. The nearest cap of each group now starts 0.85 um inside its
riser's centre line (5.85 um from the feed's centre line on the outer side) and the risers are 1.64 um
wide, so that every riser lies wholly under one cap.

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

### Output capacitance with the output fed at the middle
The first clean drawing with the output fed at the middle extracted 37.9 fF on each output, against
the 37.0 fF of the previous drawing. Its strap and stub were 6 um wide and its feed 8 um wide, 4.5 um
from x2's TopMetal2. A run without the output feed, taken once the feed was 6 um wide, showed
what a feed costs: 1.2 fF to gnd, 0.6 fF to x2, 0.3 fF to the CB base and 0.4 fF to gcb, where it
passes over the gcb crossing. These changes brought the output to 36.3 fF:

- The stub is 4 um wide, since it carries no DC and only the damping network's current.
- The feed is 6 um wide and 6.5 um from x2's TopMetal2.
- The taps strap is 5 um wide (the 9 mA a side at compression needs 0.6 um of TopMetal2), which
  brings the crossing and the caps above it 1 um lower.
- The gcb crossing is 6 um wide instead of the caps' full 17.2 um, which also took x1's coupling to
  gcb from 2.4 fF to 1.0 fF.
- The decoupling row moved 2 um down, to 6.7 um above the strap, which shortened the x1/x2 feed by
  2 um. At 4.7 um the coupling from the output to the CB base rose to 3.1 fF, above the previous
  2.8 fF, so the row was not moved further.

### Doubled input strap
A TopMetal2 strap over the whole input strap, tied down at every input cap, would have taken the
input stub from 91.9 pH to about 79 pH and the taps from 13.5 pH to about 12 pH. The first attempt
failed DRC, because the TopVia2 arrays of the caps next to the feed overlapped the feed's own array
(TV2.a, TV2.b) and the two halves' TopMetal2 came 1.9 um apart at the centre line (TM2.b). It also
added 13 fF to gnd on each input, so the strap stays on TopMetal1 alone.
