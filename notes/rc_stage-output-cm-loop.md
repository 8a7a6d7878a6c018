# rc_stage: the output's common-mode loop

damping_out holds the output pair common-mode stable today, but its 100 fF a side behind 95 pH is
seen by the differential mode as about 142 fF a side at 28 GHz. We looked for the loop that it
damps. Every figure here comes from copies of the project at commit 600fbe2 (with the output loop
bench added), rc_stage extracted (capacitance only) and the bias blocks as schematics. No mismatch
seed was drawn.

## Without damping_out's capacitors
`make records/cm_loop_out.txt` runs the cm bench and the cm_loop_out bench (`benches/cm_loop_out.sp`)
at ff_cold and ss_hot, on the design and on a copy whose damping_out keeps its 4.5 kohm legs and its
midpoint but loses its capacitors and lines. The bench drives each site with 1 A into both sides in
phase from 10 to 35 GHz and splits the node at one branch, as the input-side loop bench does. A
negative real part marks the active side.

| figure (no capacitors) | ff_cold | ss_hot |
|---|---|---|
| least common-mode K, 1-60 GHz | -1.04 at 27 GHz | -1.24 at 25.5 GHz |
| common-mode K below 1 | 4.5 to 60 GHz | 4 to 50.5 GHz |
| common-mode \|S22\| above 1 (output pair) | 18.5 to 60 GHz | 13.5 to 49.5 GHz |

With the capacitors in place the same runs give 1.48 (ff_cold, 6 GHz) and 2.06 (ss_hot, 4 GHz).

Impedances a side in the common mode without the capacitors (the `## no_output_caps` part of the
record):

| site | looking into | ff_cold, 20 GHz | ff_cold, 28 GHz | ss_hot, 20 GHz | ss_hot, 28 GHz |
|---|---|---|---|---|---|
| core output (outp, outn) | the core | -2.7 - j171 | -9.9 - j117 | -6.6 - j143 | -7.7 - j95 |
| stage output (outp_stage) | the CB collectors | -10.5 - j174 | -13.7 - j120 | -11.0 - j146 | -9.7 - j98 |
| x2 | the CB emitters | 6.4 + j0.5 | 6.1 + j0.8 | 9.3 + j0.9 | 9.1 + j1.5 |
| x2 | the x2 bus, coil and x1 | 8.8 - j15.0 | 6.5 - j7.5 | 7.0 - j13.4 | 5.4 - j5.8 |
| b2 | the CB bases and their feed | -0.4 - j5.9 | 1.4 - j27.5 | 0.1 - j26.2 | 3.5 - j25.2 |
| b2 | the decoupling and its 23 pH return | 0.01 + j0.08 | 0.01 + j2.06 | 0.01 + j0.59 | 0.01 + j2.42 |

The CB collectors show about -10 to -14 ohm in series with their capacitance (about 55 fF a side)
from 10 to 35 GHz at both corners. damping_out's legs give 0.22 mS a side in the common mode, and the
collectors' negative conductance passes that near 15 GHz (about -1 mS at 28 GHz). The CB emitters
themselves are positive, and the base node's own negative part is small and sits only at the
decoupling's series resonance (about 19 GHz).

## The loop
The output loop is the CB devices' own feedback through Cbc, with the base and emitter held by
impedances of unlike phase. For a CB device with base impedance Zb (the decoupling, its return and
the intrinsic base resistance) and emitter source Ze (x2 looking out), the collector's series
resistance through Cbc is about X_cbc (Xe Rb - Re Xb) / |Zb + Ze|^2. In the common mode x2 sees the
CE collectors' and the x1 network's capacitance through the coil's small common-mode inductance, so
Ze is capacitive (5.4 - j5.8 ohm at 28 GHz, ss_hot) up to about 36 GHz. The base return is
inductive above 19 GHz (Xb > 0), and below that the intrinsic base resistance (Rb > 0) against the
capacitive Ze does the same. The collectors are active unless the base is more capacitive, in phase,
than the emitter source.

This is why a shorter return does not close the band (0.1 pH still leaves -0.20 to -0.25 at 16-19
GHz, row V11 of "Design review of the plan") and a
series resistance in each return barely moves it: the first leaves Rb against a capacitive Ze, the
second adds to it. An ideal short from each base to ground gives -0.83 at 19 GHz (ff_cold).

## Candidates
Each row changed one thing in a copy (made by hand under build/, not by a make target) without
damping_out's capacitors and ran
`signoff sim signoff/alyribbonamp.toml cm --corner ss_hot,ff_cold`. The candidates used ideal R and
C in the core, and elements at CB bases connected from the bench for the ideal-base rows. The least
common-mode K is given in three bands.

| change | ff_cold 1-10 / 10-40 / 40-60 GHz | ss_hot 1-10 / 10-40 / 40-60 GHz |
|---|---|---|
| none (legs and midpoint only) | 0.01 / -1.04 / -0.47 | -0.22 / -1.24 / -0.17 |
| R 3 ohm and 1 pF from each base to ground, beside the decoupling | -0.08 / -1.09 / 0.75 | -0.31 / -1.40 / 2.29 |
| 100 fF from each x2 to a 5 ohm midpoint | 0.05 / -1.05 / -0.32 | -0.21 / -1.32 / -0.12 |
| 200 fF from each x2 to a 20 ohm midpoint | 0.16 / -1.06 / -0.43 | -0.09 / -1.31 / -0.27 |
| ideal short at each base, decoupling kept | -0.39 / -0.83 / 0.92 | -0.66 / -0.95 / 2.33 |
| ideal 1 pF at each base in place of the decoupling | 0.25 / 0.25 / 1.78 | 0.38 / 0.45 / 3.78 |
| split return: both 23 pH returns to one node, 1 pF from it to ground | 0.05 / 0.25 / 1.75 | 0.05 / 0.57 / 3.64 |
| the same with 0.5 pF | -0.22 / 0.18 / 1.99 | -0.25 / 0.56 / 4.43 |
| the same with 2 pF | 0.24 / 0.26 / 0.76 | 0.31 / 0.49 / 1.95 |
| the same with 4 pF | 0.23 / -0.28 / 0.02 | 0.34 / 0.08 / 0.79 |
| split with 1 pF, 10 ohm from the node to ground | -0.56 / -0.54 / 1.48 | -0.60 / -0.53 / 3.24 |
| split with 1 pF, 100 ohm from the node to ground | -0.18 / 0.10 / 1.73 | -0.24 / 0.39 / 3.61 |
| split with 2 pF, 300 pH and 0.5 ohm in parallel | -1.14 / 0.24 / 0.80 | -1.27 / 0.54 / 2.02 |
| damping_out at 25 fF with a 300 ohm midpoint, returns as built | 1.20 / -0.61 / -0.15 | 1.52 / 0.12 / 0.83 |
| the same with the split at 1 pF | 0.12 / 0.48 / 2.28 | 0.11 / 0.99 / 5.13 |
| damping_out at 25 fF, 150 ohm midpoint, split at 3 pF | 0.53 / 0.68 / 1.19 | 0.59 / 1.16 / 3.71 |
| as above, vcb fed through 5 kohm | 0.68 / 0.77 / 1.20 | |

- The split return is the lever at the source. Both bases' decoupling returns to one node and a
  capacitor from that node to ground carries only the common-mode current: the differential mode
  still sees each 23 pH return to a virtual ground, as today. In the common mode the base becomes
  capacitive over the band (3.08 pF in series with half the node's capacitor), and from 15 GHz up
  the collectors turn positive (+11.8 ohm or more from 1 to 35 GHz at ss_hot with 1 pF, the loop
  bench swept from 1 GHz in that copy).
- It costs the low band. The common-mode two-port's reverse transmission scales with the base
  impedance against Cbc (S12 0.0018 at 3 GHz with 1 pF against 0.0003 as built), and with S21 near
  10-14.5 and \|S22\| near 0.97 there K falls to 0.05-0.8 between 2 and 10 GHz. A larger capacitor
  holds the low band but leaves the base inductive again near 30 GHz at ff_cold (4 pF: 0.19 at 32.5
  GHz). Any resistance in the common-mode base path is in Rb and lowers K further.
- The base feed is part of Rb. Each base has 230 ohm to vcb, and vcb is decoupled by 2.4 pF in
  cb_bias, so in the common mode the base sees 230 ohm to ground beside its capacitance. Feeding vcb
  through 1-5 kohm (common-mode only, since vcb is a virtual ground in the differential mode) lifts
  the low band from 0.39-0.53 to 0.58-0.68, but it drops 28 mV (1 kohm) to 140 mV (5 kohm) of base
  current at DC.
- With at most 30 fF a side at the ports, the common-mode conductance that a midpoint network can
  give is at most omega C / 2, 0.38 mS at 4 GHz, so the output side cannot close the low band alone.
  The 25 fF capacitors behind the 95 pH lines are seen as 27.0 fF a side in the differential mode at
  28 GHz (C / (1 - omega^2 L C)); the legs add resistance and no capacitance.

## Landed damping
Two further levers closed the band. The input's low band was the one that no output-side network
could reach: with damping_in's legs at 100 ohm instead of 1 kohm the input pair takes enough
common-mode conductance below 10 GHz, and the CB feed through 1 kohm adds to it. The landed core
holds:

- the two CB decoupling returns joined at one node (32 pH a side, 8 pH of drawn strap and about
  42 um of return to the centre line), taken to ground by a 1 pF cap_cmim alone;
- a 1 kohm rppd between vcb and the CB base feeds;
- damping_in's legs at 100 ohm;
- damping_out at 25 fF a side with a 150 ohm midpoint and 9 kohm legs.

In the differential mode the joined returns still end at a virtual ground, and without damping_out's
100 fF the balun port to port K fell to -0.4 to -1.1 near 34-36 GHz (sp bench, five corners, with the
new output balun). A 5 ohm rppd across the two returns carries differential current alone and lifts
it to 1.5 or more. Its leads are carried as 20 pH that do not couple to the returns. With 50 pH of
lead the differential K fell to 0.94 at ff_cold, so the resistor must sit close to the returns.

Figures of the landed design (copy of commit 6363e1e with the 35 um ballasts, rc_stage extracted,
`signoff sim signoff/alyribbonamp.toml cm` and `sp` at the five corners):

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| common-mode K, least | 1.53 | 1.70 | 1.47 | 1.38 | 1.68 |
| differential K port to port, least | 1.97 | 2.73 | 2.33 | 1.52 | 1.65 |
| S21 at 28 GHz (dB) | 17.16 | 16.17 | 18.32 | 17.82 | 15.33 |

Common-mode delta runs from 0.82 to 0.84. The core alone in the differential mode (the cm bench's
dm figures) is -0.79 to -0.96, now near 29 GHz, and the baluns cover it port to port. damping_out adds
13.5 fF (tt), 14.9 fF (ss_hot) and 12.1 fF (ff_cold) of differential capacitance, about 27-30 fF a
side, and 7-8 kohm of differential resistance at 28 GHz (the balun_out bench of `benches/records.toml`, from the port and
balun impedances of the same run).

## What was not run
- The joined return, its capacitor and the differential resistor lie outside the drawn cell, so the
  layout did not change. The 32 pH and 20 pH are estimates from the lengths above.
- The input-side loop record (`make records/cm_loop.txt`) was run again on the final design and its
  post stopped: at b2, 45 GHz, the device-side impedances of the two sides differ by 6.1% (the
  post's bound is 5%), where the joined return holds the node near 0.12 ohm, so the device side is the
  difference of two nearly equal currents, and the 5 ohm resistor's 20 pH lead sits on side b alone.
  The committed cm_loop record is still that of the design before the joined return.

## Again on the final design

`make records/cm_loop_out.txt` was run again on the final design (the joined returns, the 5 ohm
resistor across them and damping_out at 25 fF a side with its 150 ohm midpoint and 9 kohm legs), so
the committed record is now that run; the tables above come from the record as committed at
600fbe2. With the capacitors: k_cm 1.38 at ff_cold (7 GHz) and 1.70 at ss_hot (4 GHz). With them
taken out: 0.70 at ff_cold (12.5 GHz) and 0.91 at ss_hot (7.5 GHz), with |S11| and |S22| below 1
throughout, where 600fbe2 gave -1.04 and -1.24 near 27 GHz with |S22| above 1. Looking into the CB
collectors a side at 28 GHz without the capacitors: 14.1 - j108 ohm at ff_cold and 10.1 - j96 ohm at
ss_hot, against -13.7 - j120 and -9.7 - j98 at 600fbe2, so the joined return took the collectors'
negative resistance away. What is left below 12 GHz sits at the CB bases and their feed (-25 to -28
ohm looking into them at 10 GHz), which is what the 1 kohm in the feed and damping_out's capacitors
hold.
