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

## What the saved currents showed
The attempts above assumed that the lower devices reached their class-A current while the
capacitance on x1 took part of it. The stage-currents record (`make records/stage_currents.txt`,
first made on commit 303dea2) showed otherwise. At tt the CE devices never reach their limit (least
collector current 3.8 mA a side, least Vce 0.62 V). The 200 fF x1 damping capacitors sat near series
resonance with the coil and the CB emitters, so the coil carried 2.4 times the CE current at small
signal. The CB emitter current reached zero with the CE at half swing, the ratio fell 1.6 dB by the
1 dB point as the CB's emitter resistance rose, and the stage current rose only 3%. Without the x1
network the ratio was 1.49, and on the schematic before drawing it had been 1.02 to 1.17.

The x1 network could not simply go. Without it the common-mode K falls to -6.0 at ff_cold near
44 GHz. `notes/rc_stage-cm-loop.md` names the loop: the CE devices' own feedback through Cbc into an
x1 node that is inductive in the common mode.

The attempts below are counted from these measurements. The figures of attempts 5 to 7 come from a
seven-point copy of the drive bench with 4 ns of settling and the same sweep plan, run by hand on
copies of the project, unless a make target or the drive bench is named. At tt it gave the drive
bench's output P1dB to 0.01 dB on the landed design.

## Attempt 5: the interstage ratio
An inductor across x1a and x1b resonates x1's differential capacitance, so the CE current reaches
the CB emitters without a step-up, and it carries no common-mode current.

- Without the x1 network and with 550 or 750 pH across x1, the CB/CE ratio was 1.03 to 1.17 and flat
  with drive, and the stage current rose 16% by the 1 dB point at tt. The output P1dB rose to
  5.54 to 5.74 dBm at tt and 3.04 to 3.44 dBm at ss_hot (output balun as landed), but the
  common-mode K fell to -10 at ff_cold.
- A centre-tapped inductor with 5 to 40 ohm, or 2 to 5 ohm and 200 to 520 fF, at its tap did not
  help (K -6 to -26 at ff_cold), since the tap's own common-mode inductance keeps x1 inductive.
- The x1 network kept and 200 to 250 pH across x1 gave ratios of 1.00 to 1.19 at tt and 1.06 to 1.28
  at ss_hot with the common-mode K unchanged (1.63 at ff_cold), because the inductor is invisible to
  the common mode. The output P1dB was 5.39 dBm at tt and 2.59 to 2.84 dBm at ss_hot. The network's
  capacitors now form a differential tank with the inductor, and its loss costs 0.4 to 0.8 dB against
  the runs without the network.

The design keeps the network and 220 pH across x1 (ratio 1.08 at tt and 1.16 at ss_hot at small
signal).

## Attempt 6: load-pull and the output damping
The load-pull bench (`benches/load_pull.sp`) drives the core into an ideal resistor and inductor
across its output ports in place of the output balun. At ss_hot the best output P1dB into the ideal
load was 6.94 dBm, with the ports seeing 97 + j134 ohm. At that load the stage was voltage-limited
(least CB Vce 0.35 V at the 1 dB point) with the CE at 5.5 mA of its 7 mA, and 0.94 dB was lost
between the stage's ports and the load, most of it in damping_out's 1.5 kohm legs. The output legs
went to 4.5 kohm and the input legs to 1 kohm, which holds the common-mode K at 1.48 (ff_cold) or more,
since the low-frequency common-mode conductance matters at either port. The best output P1dB into
the ideal load rose to 7.71 dBm (65 + j129 ohm at the ports), 7.49 dBm at 95 + j146 ohm and 7.19 dBm
at 103 + j117 ohm. `make records/load_pull.txt` repeats the sweep on the final design at ss_hot,
ff_hot and the fast, 85 C, vcc 1.9 V crossing, four loads a corner. At ss_hot it gives 6.76 to 7.73
dBm into the ideal load, the most at 60 + j135 ohm. At the fast corners the inductive loads give 8.5
to 8.9 dBm but leave the CB 0.20 to 0.34 V at the 1 dB point, and only the least inductive one
(38 + j87 ohm, 6.6 to 6.7 dBm) keeps it at 0.47 to 0.60 V. One run at the crossing (400 ohm, 280 pH)
stopped with a time step too small at its last point and gives no figure.

## Attempt 7: the output balun
The ports want +j120 to +j150 ohm, to tune out the collectors' and damping_out's capacitance. A
Q-12 balun that presents it loses more: over the balun's coils, coupling and capacitors, the
efficiency from the ports to 50 ohm fell from 0.76 at 96 + j61 ohm to 0.69 at 88 + j92 ohm (ss_hot,
AC runs of the passives alone). The capacitors' corners also move the port's resistance by a factor
of two between the slow and fast corners. Among eight candidates the output P1dB at ss_hot ran from
3.59 dBm (the balun as landed) to 5.20 dBm, and the candidates that did best at ss_hot did worst at
the fast corners. Couplings above what the three coils allow together (k3 below 2 k^2 - 1) gave
plausible AC figures and stopped every transient, so they were dropped.

The design takes the balance: 70 pH primary halves with k3 0.6, a 55 pH secondary with k 0.85 and
122 fF, which presents 115 + j80 ohm at ss_hot and 53 + j79 ohm at ff_hot at 74% efficiency. The input
balun was retuned for the new input impedance (2.2 nH primary, 205 pH secondary halves). The drive
bench (`signoff sim signoff/alyribbonamp.toml drive`, all five corners, commit 2c773c0) gives:

| corner | S21 (dB) | output P1dB (dBm) | peak PAE (%) | AM-PM (deg) | lower Vce peak (V) |
|---|---|---|---|---|---|
| tt | 17.47 | 6.34 | 23.0 | 0.05 | 1.16 |
| ss_hot | 15.35 | 5.15 | 22.5 | 0.42 | 1.05 |
| ss_cold | 17.57 | 5.87 | 23.0 | 0.06 | 1.09 |
| ff_cold | 18.17 | 6.07 | 19.7 | 0.05 | 1.31 |
| ff_hot | 15.65 | 6.35 | 19.9 | 0.66 | 1.29 |

## Attempt 8: the output's common-mode loop, the drawable baluns and the ballast
Three losses set ss_hot's 5.15 dBm. damping_out's 100 fF (about 142 fF a side at 28 GHz) forced
the output balun to a low-resistance, high-Q impedance. The landed balun's model coupled 0.95 with
the primary taken whole, which no drawing reaches: on the drawable model (0.90 whole, Q 12 on each
whole winding) the same balun passed 66% against 74%, about 0.5 dB less. And the stage current
rose only 4.7% by OP1dB at ss_hot.

- The output common mode is damped at its source (`notes/rc_stage-output-cm-loop.md`): the CB
  returns joined at one node through 1 pF, vcb through 1 kohm, damping_in's legs at 100 ohm, and a
  5 ohm resistor across the two returns for the differential mode. damping_out keeps 25 fF a side
  with 9 kohm legs, about 27-30 fF a side at 28 GHz.
- The output balun was refitted on the drawable model to present the ss_hot optimum (about 60 +
  j135 ohm at the core's ports) with damping_out across them: 2 x 155 pH primary halves at 0.6,
  each 0.805 to a 56.6 pH secondary, 132 fF on the secondary. The two-coil bound there, with the
  ports' capacitance as built, is 74.3%. The AC bench gives 71.2% at ss_hot and ss_cold and
  69.5-70.4% at the other corners (`make records/balun_out.txt`).
- The input balun's secondary took Q 12 on its whole 574 pH (4.71 ohm a half with the input bus),
  and its primary went to 1.8 nH for S11 at the fast corners with the new input legs.
- The ballasts went from 50 um to 35 um (`notes/rc_stage-slow-compression.md`).

A drive run before the ballast change (`signoff sim signoff/alyribbonamp.toml drive`, five corners,
commit 570a42f with the 2.2 nH input primary and the 50 um ballasts) gave 7.05 dBm at tt and 6.52 dBm at ss_cold. Its
other three corners passed the bench's 30 minutes with nine other ngspice runs on the eight cores,
and gave no figure.

The stage-currents record on the final design (`make records/stage_currents.txt`, which runs the
drive sweep with the currents saved, commit 26d5ef3, ff_hot again on commit 0752419 with the
amplitude stepped over 200 ps) gives:

| corner | OP1dB (dBm) | stage current rise by OP1dB | CB/CE ratio, small signal | p_50/p_col | CE's largest Vbc at OP1dB (V) |
|---|---|---|---|---|---|
| tt | 7.27 | +12.2% | 1.02 | 0.705 | 0.48 |
| ss_hot | 6.39 | +4.6% | 1.15 | 0.713 | 0.45 |
| ss_cold | 6.65 | +5.5% | 1.13 | 0.712 | 0.52 |
| ff_cold | 7.88 | +32.5% | 0.94 | 0.696 | 0.52 |
| ff_hot | 8.10 | +30.1% | 0.94 | 0.696 | 0.50 |

The load-pull record on the same core (`make records/load_pull.txt`) gives at ss_hot 8.12 dBm into
a lossless load at 58 + j135 ohm at the core's ports, and at ss_cold 8.11 dBm at 42 + j117 ohm.
With 71% through the balun that is about 6.6 dBm at 50 ohm at ss_hot, where the run gives 6.39 dBm.

## Where it stands
op1db is met at every corner in the stage-currents record on the final design, 6.39 dBm at ss_hot
the least, which is short of the 6.5 dBm design target. At ss_hot the stage gives 8.1 dBm into a
lossless load at its ports and the balun passes 71% of it, 2.7 points below the two-coil bound.
The remaining levers are the ballast (35 um is the shortest that holds ff_cold's trimmed Iq window)
and the x1 network, which was not replaced.

A third lever, found after attempt 8 and not taken as an attempt: x2. With a DC source in the CB
base feed moving x2 down in copies (`make records/x2_headroom.txt`), OP1dB rises at every corner
run, to 6.68 dBm (0.1 V lower) and 6.80 dBm (0.2 V lower) at ss_hot and to 6.97 and 7.20 dBm at
ss_cold, since at OP1dB the CB, not the CE, is at its knee (`notes/cb_bias-x2-headroom.md`).
cb_bias was not changed: a new divider moves the replica's vcb too and needs the drive,
stage-currents, load-pull and trim records made again.
