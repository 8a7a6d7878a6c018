# rc_stage: the common-mode loop

The extracted stage is held common-mode stable by the x1 damping network in ribbon_coils (200 fF
from each x1 to a midpoint, 2 ohm from the midpoint to ground). That network costs output power, so
we looked for the loop that it damps. Every figure here comes from copies of the project, with the
network removed unless the design as it is is named, at ff_cold unless a corner is named, with
rc_stage extracted (capacitance only) and the bias blocks as schematics. No mismatch seeds were
drawn.

## Without the x1 network
`make records/cm_loop.txt` runs the cm bench and the cm_loop bench (`benches/cm_loop.sp`) at ff_cold
on the design and on a copy without the network. The cm_loop bench drives each site with 1 A into
both sides in phase and splits the node at one branch, so it gives the impedance a side looking into
the devices and looking into the rest of the circuit. A negative real part marks the active port.

| figure | with the x1 network | without it |
|---|---|---|
| least common-mode K, 1-60 GHz | 1.63 at 7.5 GHz | -6.03 at 44 GHz |
| common-mode K below 1 | nowhere | 26 to 56.5 GHz |
| common-mode \|S11\| above 1 (input pair) | nowhere | 30 to 54.5 GHz |
| common-mode \|S22\| above 1 (output pair) | nowhere | nowhere |

The common-mode two-port's reverse transmission is below 0.01, so its K follows \|S11\|. The
input pair is the active port, and the output side plays no part. The K of 0.2 near 54 GHz given in
"rc_stage: output P1dB and PAE on the extracted stage" (section "What the extraction adds") belongs
to the passives of that time. With today's passives the same removal gives -6.03 at 44 GHz. At the
other corners it gives -3.04 (tt), 1.08 (ss_hot), -1.90 (ss_cold) and -3.82 (ff_hot), all between
41.5 and 45 GHz (`records/cm_candidates.txt`, copy no_x1_network).

Impedances a side in the common mode, without the network (the `## no_x1_network` part of
`records/cm_loop.txt`):

| site | looking into | 44 GHz (ohm) | 54 GHz (ohm) | least real part, 40-60 GHz |
|---|---|---|---|---|
| core input (inp, inn) | the core | -1.92 - j2.21 | -0.28 + j4.54 | -1.93 ohm at 45 GHz |
| stage input (inp_stage, inn_stage) | the CE inputs in the cell | -2.00 - j11.42 | -0.80 - j7.11 | -2.24 ohm at 40 GHz |
| stage input | the input bus, damping_in and port | 22.18 + j5.33 | 21.54 + j11.77 | |
| x1 | the CE collectors | 10.15 - j21.67 | 9.31 - j17.86 | 9.24 ohm at 60 GHz |
| x1 | the x1 bus, coil, x2 bus and CB | 6.10 + j17.05 | 4.99 + j20.77 | |
| x1 | the node as a whole | 23.89 + j9.31 | 29.45 + j1.31 | |
| x2 | the CB emitters | 5.37 + j0.82 | 4.34 + j1.07 | 3.29 ohm at 60 GHz |
| b2 | the CB bases and their feed | 3.27 - j26.72 | 4.04 - j21.56 | 3.25 ohm at 43 GHz |
| b2 | the decoupling and its 23 pH return | 0.00 + j5.14 | 0.00 + j6.84 | |

With the network, the x1 node is 14.83 - j4.81 ohm at 44 GHz and the CE inputs 2.03 - j12.70 ohm.

## The loop
The loop that goes unstable is the CE devices' own feedback through Cbc into an inductive x1 node.
In the common mode, x1 is a parallel tank: the CE collectors' capacitance against the coil path
(the x1 and x2 buses, the coil's common-mode inductance L (1 - k) and the CB emitters of about 5
ohm). Its reactance crosses zero near 55.5 GHz at ff_cold. Below that the node is inductive, and
through Cbc the CE inputs show a negative resistance of about 2 ohm a side, which the input bus,
damping_in and the port do not cover. The band where K is below 1 ends at 56.5 GHz, just above the
tank's resonance.

The x1 network worked by adding 200 fF and 4 ohm a side (the 2 ohm midpoint carries both sides'
current) at the coil end of the x1 bus. That pulls the tank below the band and leaves the x1 node
capacitive from 40 GHz up.

## What moves it
`make records/cm_candidates.txt` changes one element at a time in a copy without the x1 network.
The least common-mode K at ff_cold, against -6.03 at 44 GHz:

| change | least K (GHz) |
|---|---|
| about 10 ohm and 4 pF from each x1 to ground, at the stage side of the x1 bus | 6.06 (2.5) |
| the same with 14 pH of the x1 strap between it and the stage | 6.12 (2.5) |
| the same at the coil side of the 35 pH x1 bus | -17.26 (51) |
| about 50 ohm and 4 pF at the stage side | -1.38 (45) |
| CB base return 15, 11.5, 8, 4, 0.1 pH instead of 23 pH | -7.75, -8.48, -8.99, -9.06, -8.54 (44-44.5) |
| about 2, 5, 10, 20 ohm in series with each CB base return | -5.14, -4.09, -2.97, -1.87 (41.5-43.5) |
| damping_in reached through 50, 20, 0.1 pH instead of 100 pH | -6.24, -6.38, -6.46 (42-43) |
| damping_in through 20 pH with a 5 ohm midpoint | -6.77 (40.5) |
| x1 buses 17.5 pH, 0.1 pH instead of 35 pH | -5.38 (46), -5.64 (45) |
| x2 buses 0.1 pH | -6.42 (42.5) |
| x1 and x2 buses 0.1 pH | -3.20 (51) |
| ribbon coil coupling 0.2, 0.6 instead of 0.4 | -6.65 (41.5), -5.18 (46.5) |

- A resistive load right at the CE collectors removes the instability at every corner (10 ohm: 6.06
  to 10.27). Behind the 35 pH x1 bus the same load does nothing useful, because the bus keeps the
  stage's x1 node inductive. A coil-side load also lowers the common-mode gain, and with the input
  still active that drives K further below zero.
- The CB base is not the source. A shorter or split return lowers K, and even 20 ohm in series
  leaves it at -1.87. The 23 pH return is inductive in the band (j5.1 ohm at 44 GHz), as U6 in
  "Design review of the plan" (section "Fourth review, after the stage was drawn") found, but the
  CB emitters keep a positive real part of 3.3 to 5.6 ohm from 40 to 60 GHz.
- damping_in is not a lever. Its common-mode branch is about 40 ohm a side (the 20 ohm midpoint
  counts twice) in parallel with a stage input whose negative resistance of about 2 ohm is in
  series, so bringing it closer changes little.
- The interstage inductances move the band but do not close it. Even with both buses removed, the
  coil's own common-mode inductance keeps x1 inductive.

Both resistive x1 loads in the table are seen by the differential mode too. The 10 ohm load takes
S21 to 4.24-9.55 dB over the corners (ss_hot fails the specification's 6 dB), so it only names the
loop.

## Common-mode load at x1 alone
A damping that the differential mode does not see has to reach x1 through the centre tap of coupled
inductors across x1a and x1b. The common mode then sees a side's leakage L (1 - k) and twice the tap's
impedance, and the differential mode sees the full inductance 2 L (1 + k) across x1. The coupled
inductors are ideal parts in these runs (with Q 12 at 28 GHz where noted), placed next to the stage
instance, so their layout, self-resonance and substrate capacitance are not in the figures.

With lossless halves, k 0.9 and 4 pF at the tap (least K at ff_cold):

| common-mode leakage | about 2.5 ohm | 5 ohm | 10 ohm | 20 ohm |
|---|---|---|---|---|
| 10 pH | 3.52 | 3.79 | 3.87 | -0.26 |
| 20 pH | -2.27 | 3.81 | 3.73 | -1.01 |
| 30 pH | -15.94 | -5.56 | -0.29 | -1.82 |
| 40 pH | -18.77 | -10.86 | -3.60 | -2.66 |

A leakage of 20 pH or less needs a small inductance or a coupling near 1. A small one costs gain,
because the differential mode sees it across x1 (360 pH loses 1.8 to 5.3 dB of S21 against the
design as it is). A larger leakage works if the tap capacitor tunes it near 45-50 GHz, which turns
the tap into a series-resonant damper.

| candidate | k_cm tt / ss_hot / ss_cold / ff_cold / ff_hot | S21 (dB) | differential K | S11 (dB) |
|---|---|---|---|---|
| design as it is (x1 network) | 2.10 / 2.73 / 2.13 / 1.63 / 2.13 | 19.21 / 13.96 / 16.45 / 22.87 / 20.23 | 3.17 or more | -10.5 to -18.0 |
| x1 network removed | -3.04 / 1.08 / -1.90 / -6.03 / -3.82 | 20.68 / 16.28 / 18.68 / 23.25 / 20.49 | 1.69 or more | -7.1 to -25.5 |
| tap, halves 100 pH, k 0.8 (360 pH, 20 pH leakage), 10 ohm, 4 pF | 4.81 / 6.37 / 4.68 / 3.73 / 5.25 | 15.76 / 12.18 / 14.46 / 17.62 / 15.09 | 8.65 or more | -4.6 to -11.1 |
| tap, halves 607.5 pH, k 0.975 (2.4 nH, 15 pH), 5 ohm, 4 pF | 4.69 / 6.19 / 4.57 / 3.80 / 5.08 | 20.07 / none / 18.24 / 22.43 / 19.70 | 2.01 or more | -6.1 to -17.4 |
| resonant tap, halves 333 pH with Q 12, k 0.8 (1.2 nH, 67 pH), 10 ohm, 371 fF | 2.13 / 2.78 / 2.15 / 1.66 / 2.16 | 19.25 / 15.22 / 17.57 / 21.45 / 18.77 | 3.01 or more | -5.6 to -16.7 |
| resonant tap as above, 5 ohm | 2.11 / 2.74 / 2.13 / 1.63 / 2.13 | as above | as above | as above |
| resonant tap, halves 353 pH with Q 12, k 0.7 (1.2 nH, 106 pH), 10 ohm, 192 fF | 2.03 / none / 2.06 / 1.56 / 2.04 | 19.25 / 15.22 / 17.57 / 21.45 / 18.77 | 3.02 or more | -5.6 to -16.7 |
| resonant tap, k 0.8, 10 ohm, 295 fF, through 14 pH of the x1 strap | 2.08 / none / 2.11 / 1.61 / 2.11 | 19.29 / 15.25 / 17.60 / 21.50 / 18.81 | 2.96 or more | -5.6 to -16.8 |
| as above, 235 fF | 2.05 / none / 2.08 / 1.58 / 2.07 | as above | as above | as above |

"none" marks a run whose operating point failed in the trim search (see below). The differential
K and S11 are from the sp bench, balun port to balun port.

- Every tap in the table lifts the common-mode K to 1.3 or more at every corner where it ran.
  The lossless taps with 15 pH and 20 pH of leakage reach 3.7 to 6.4. The resonant taps reach 1.56
  to 2.78, about what the x1 network gives today (1.63 to 2.73).
- The resonant taps hold S21 best: within 0.08 dB of today at tt, 1.1 to 1.3 dB above it at the
  slow corners and 1.4 to 1.5 dB below it at the fast ones. Their 1.2 nH across x1 is j211 ohm at
  28 GHz, eleven times the coil path's 6.3 + j17.5 ohm, which meets the five-times rule of
  "alyribbonamp: architecture" (section "RF budgets on the drawn core"). The 360 pH tap is about 3.5
  times.
- The resonant tap has a narrow window at ff_cold: 5 or 10 ohm hold, 20 ohm gives -0.65. 295 fF and
  371 fF hold (1.59, 1.63 at 5 ohm), 460 fF gives -2.02. With k 0.7 the capacitor must come down to
  192 fF (235 fF gives 0.72), and k 0.6 with 166 fF gives -1.99.
- Drawn beside the stage, the tap reaches x1 through part of the x1 strap. With 14 pH in series
  (the share of the 183 um strap fed at its middle, with 50 mohm for its resistance), 371 fF gives
  -0.22 at 53 GHz, while 295 fF and 235 fF hold (1.61 and 1.58). The capacitor has to be tuned
  with the drawn connection in the model.
- Behind the 35 pH x1 bus, at the coil ports, a tap does not work (halves 100 pH, k 0.8: -19.73;
  2.4 nH, k 0.975: -19.79).
- S11 at the fast corners is -4.5 to -9.5 dB in the copies without the x1 network that ran sp,
  against -14.1 and -18.0 dB with it. The input balun and damping_in were tuned with the network in
  place, so the stretch S11 goal needs them retuned with whatever replaces it.

## What was not run
- No drive bench on any candidate, so OP1dB, PAE, AM-PM, the CB/CE current ratio and the 2f0
  common-mode current in the tap are not known. The tap's 1.2 nH changes the differential x1 load,
  which the interstage ratio depends on.
- No crossing corner and no mismatch seed.
- Some operating points of the trim search failed in gmin and source stepping: sp at ss_hot with
  the lossless taps of 100 pH (5 ohm), 75 pH and 607.5 pH, and cm at ss_hot with the k 0.7 resonant
  tap and with each tap through the strap. The same circuits ran at the other corners and in the
  other bench, so these are convergence failures of the search and give no figure. An earlier run
  of the same record with the strap share lossless failed at ff_hot instead and gave 2.72 (295 fF)
  and 2.67 (235 fF) at ss_hot. The failures stay in the record as runs without a figure. A chosen
  network must pass both benches at every corner in CI, so its operating point needs the same care
  as the 1 Tohm shunt in the harness.
