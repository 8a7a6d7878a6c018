# rc_stage: output P1dB and PAE on the extracted stage

On the schematic the stage met the specification's output P1dB (6 dBm) with 0.37 dB to spare at
ss_hot (6.37 dBm) and its peak PAE (15%) with 25.0% there. With the drawn stage extracted
(capacitance only) and the bus inductances carried in the passives, neither row is met at any
corner. The small-signal rows (gain, both Rollett K and delta, S11) are met at every corner. The
attempts below are kept in order. Each names the run that gave its figures.

## What the extraction adds
Per side, the extracted stage adds 55 fF on the input, 60 fF on x1, 35 fF on x2 and 25 fF on the
output (`notes/rc_stage-layout.md`), and the buses add 34 pH before the input taps, a 27 pH loop
between x1 and x2 and 16 pH before the output taps. The common-mode K fell to 0.2 near 54 GHz at
ff_cold once the stage was extracted, so x1 needed common-mode damping. Its two capacitors reach a
midpoint that is a virtual ground for the differential mode, so each x1 carries them in the
differential mode too.

## Attempt 1: ports at the middle of each half
The first clean drawing fed every RF port from the centre line (72 pH before the input taps, 76 pH
before the output taps) and gave 9.39 dB of S21 at tt in `signoff run signoff/rc_stage.toml`. With
the ports at the middle of each half the same run gave 16.85 dB at tt and 12.46 dB at ss_hot. The
damping networks were still drawn in the cell then. The first drawing's stage, with those networks
in the cell and their stubs unmodelled, gave 5.55 dBm of output P1dB at tt in a drive run by hand.

## Attempt 2: damping out of the cell, coils and baluns retuned
The damping networks moved out of the cell into the passives, each with the estimated inductance of
the line that reaches it (100 pH and 95 pH), and x1 got its own common-mode damping (100 fF each side
to a 20 ohm midpoint resistor). The input damping had 200 fF each side and the input balun's
secondary 185 pH. The project's CI run of that commit gave 4.50 dBm at tt and 2.28 dBm at ss_hot
(2.28 to 4.95 dBm over the corners), a peak PAE of 11.1% at ss_hot, and no common-mode figure at
ff_hot, where one operating point of the trim search failed (`benches/harness.inc` now carries the
1 Tohm shunt that mends it).

## Attempt 3: x1 damping against gain, input damping halved
Short sp and cm runs at every corner, each in a copy of the project, swept the x1 damping capacitor
(100 to 245 fF), its resistor (2 to 20 ohm), the coils' inductance (52.5 to 67 pH) and the input
damping (100 or 200 fF). With 200 fF on each x1 instead of 100 fF the gain falls by 1.3 dB (ff_cold)
to 2.1 dB (ss_hot), but 100 fF leaves the common-mode K below 1 at ff_cold (-1.3 with 8 ohm). Larger
coils lowered the gain at every corner. Halving the input damping capacitors (100 fF, 20 ohm) with
a 166 pH secondary raised the gain by 3 to 5 dB and met the S11 stretch goal at every corner. A
resistor in series with each CB base return (1 to 4 ohm), tried as common-mode damping in place of
the x1 network, left the common-mode K below 0 at three corners and lowered the differential K.

The drive bench at every corner with 200 fF and 8 ohm on x1 (`make records/drive_corners.txt`,
run before the change below) gave:

| corner | S21 (dB) | output P1dB (dBm) | peak PAE (%) | AM-PM (deg) | lower Vce peak (V) |
|---|---|---|---|---|---|
| tt | 19.21 | 3.93 | 17.6 | 0.96 | 0.99 |
| ss_hot | 13.96 | 2.12 | 12.5 | 1.43 | 0.96 |
| ss_cold | 16.45 | 2.91 | 14.3 | 1.36 | 0.99 |
| ff_cold | 22.87 | 3.70 | 16.9 | 0.82 | 1.03 |
| ff_hot | 20.23 | 3.61 | 17.6 | 0.56 | 1.01 |

Two suspects were taken out with a five-point drive bench (5 ns settling, a copy of the drive
bench, at tt, ss_hot and ff_cold). With the damping lines made ideal (0.1 pH) and 100 fF and 20 ohm
on x1 it gave 4.57 dBm at tt, 4.38 dBm at ss_hot and 3.76 dBm at ff_cold, against 3.87, -0.90 and
3.63 dBm with 200 fF and 8 ohm and the real lines, but the common-mode K fell below 0 at tt and
ff_cold. So the lines cost most at ss_hot, and even without them the row is not met. With the CB
base divider back at its former value (l 52.5 um) the five-point figures stayed within 0.2 dB.

## Attempt 4: the second harmonic at x1
The even harmonics of the collector current are common mode, so the x1 damping's midpoint resistor
is also their load. The five-point bench with 2 ohm (w 100 um) instead of 8 ohm gave 3.97 against
3.87 dBm at tt and -0.39 against -0.90 dBm at ss_hot, and the common-mode K stayed at 1.63 or more.
The design keeps 2 ohm. Lower resistances on the port damping networks (5 ohm) pulled the
common-mode K below 1.

The drive bench at every corner with 2 ohm (`make records/drive_corners.txt`) gives:

| corner | S21 (dB) | output P1dB (dBm) | peak PAE (%) | AM-PM (deg) | lower Vce peak (V) |
|---|---|---|---|---|---|
| tt | 19.21 | 4.03 | 18.5 | 0.73 | 1.01 |
| ss_hot | 13.96 | 2.25 | 13.7 | 1.07 | 0.97 |
| ss_cold | 16.45 | 3.03 | 15.2 | 1.12 | 1.01 |
| ff_cold | 22.87 | 3.79 | 17.9 | 0.64 | 1.05 |
| ff_hot | 20.23 | 3.73 | 18.7 | 0.28 | 1.03 |

Against 8 ohm the output P1dB rose by 0.09 to 0.13 dB, the peak PAE by 0.9 to 1.1 points (ss_cold
now meets 15%) and AM-PM fell at every corner.

The bus-inductance record (`make records/bus_inductance.txt`) gave 4.31 dBm at ff_hot with every
bus doubled, against 3.73 dBm as estimated, so the five-point bench then moved one inductance at a
time at tt and ss_hot (2 ohm on x1; its figures against 3.97 dBm at tt and -0.39 dBm at ss_hot):

| change | tt (dBm) | ss_hot (dBm) | AM-PM at tt (deg) |
|---|---|---|---|
| output balun primary 60 pH instead of 85 pH | -3.68 | -2.32 | 0.84 |
| output balun primary 70 pH | 1.68 | 0.96 | 1.07 |
| output balun primary 101 pH | 3.31 | -4.54 | 1.21 |
| output balun primary 117 pH | -2.00 | -7.12 | 1.06 |
| input bus doubled (68 pH) | 4.27 | 0.39 | 1.24 |
| input bus doubled, primary 70 pH | 3.12 | 1.89 | 1.57 |
| x1 and x2 buses doubled (70 pH and 46 pH) | 7.96 | -0.66 | 3.39 |

No single inductance raises the output P1dB at both corners by more than about 1 dB. A longer
interstage loop raises it at tt alone and takes AM-PM past the specification's 3 deg there, and the
input bus doubled drops S11 to -8.3 dB at tt with the 70 pH primary. None was kept.

## Where it stands
The output P1dB is 2.25 to 4.03 dBm over the corners, almost independent of the gain (ff_cold has
8.9 dB more gain than ss_hot and 1.5 dB more output P1dB). At tt near the output P1dB the upper devices
keep 0.69 V of Vce or more and the stage current has risen by about 3%, so the output side does
not clip. A likely cause, not yet probed in a run: the lower devices reach their class-A current
while part of it still flows into the capacitance on x1 (their own, 60 fF of wiring and the 200 fF
of damping), so the load sees less than the whole swing. Raising the output P1dB by 2 to 4 dB needs a common-mode damping of x1 that the differential mode
does not see, or a smaller x1, which means redrawing the stage. The rows op1db_tt, op1db and
pae_peak stay in `signoff/pending` with their best figures from the drive record above.
