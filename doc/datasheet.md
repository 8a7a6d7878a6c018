# alyribbonamp datasheet

alyribbonamp is a 28 GHz differential cascode power amplifier for the transmit path of a 28 GHz IoT
radio, delivered as hard IP on IHP SG13G2. It takes a 50 ohm single-ended input and drives a 50 ohm
single-ended load through lumped baluns. Each half has sixteen npn13G2 common-emitter devices under
ten common-base devices on a 2.0 V supply. A crossed, coupled interstage (the ribbon cell) sits
between the lower and upper devices. The quiescent current of 14 mA is set by a 5-bit bias DAC,
which an on-chip successive-approximation logic block trims against a reference current after
power-up.

## Block diagram

```
                                                                vccpa (centre tap, 2.0 V)
  rfin  +----------+ inp  +---------------------------------+ outp +-----------+  rfout
 50 ohm-| balun_in |------| rc_stage  CE: 16 x Nx1 a half   |------| balun_out |- 50 ohm
        |          |------|           CB: 10 x Nx1 a half   |------|           |
        +----------+ inn  |  replica: 12 x Nx1 a half (rep) | outn +-----------+
                          +--+------+---x1a x1b x2a x2b--+--+
                             | vbce |   ribbon_coils     | vcb    (gcba, gcbb: joined, 1 pF to gnd)
          +----------+       |      |   (crossed, k)     |   +---------+
     +--->| bias_dac |-------+      rep                  +---| cb_bias |
     |    +----------+       vbce   |                        +---------+
     | d4..d0                       v
  +--+-------+   cmp   +--------------------------------------------+
  | sar_trim |<--------| isense: CB replicas, Rs, Rs', comparator    |<--- iref (0.875 mA)
  +----------+         +--------------------------------------------+
   clk rst_n start done
```

| block | what it holds |
|---|---|
| rc_stage (drawn) | 2 x 16 CE devices, each with its own 26 kohm rppd ballast and 75 fF input cap, 2 x 12 replica emitters spread through the same rows, and 2 x 10 CB devices with split base decoupling |
| ribbon_coils, baluns, damping (lumped, outside the drawn core) | coupled coils with a Q of 12 at 28 GHz, the drawn buses' estimated inductance, common-mode damping at x1 and at the ports |
| bias_dac | unit current (the Vgs of a weak-inversion NMOS over an rppd, plus a PTAT part), 5-bit binary sg13_lv DAC, fold to vcc, ballasted mirror diode that sets vbce |
| cb_bias | Vbe multiplier divider with cap_cmim decoupling for the CB bases |
| isense | CB replicas holding the replica's collector at x1's level, Rs (200 mV at the replica's current), Rs' on iref, five-transistor OTA comparator with a matched gain stage |
| sar_trim | SystemVerilog successive-approximation logic on vdd |

## Ribbon-cell interstage

Between each lower device's collector (x1) and its upper device's emitter (x2) sits a series coil
that resonates out the capacitance of the collectors, the CB emitters and the buses at x1 and x2.
The coils of the two halves cross and couple with k = 0.4, so that the differential current flows
through both in the same sense. The differential mode therefore sees L (1 + k), 73.5 pH from two
52.5 pH coils, while the common mode (the even harmonics of the collector current) sees L (1 - k),
31.5 pH. A smaller coil gives the differential inductance that the interstage needs, and the even
harmonics see a low impedance. Two 200 fF cap_cmim from x1a and x1b to one 2 ohm rppd to ground
damp the common mode at x1, where the CE devices' feedback through Cbc would otherwise make the
common-mode two-port unstable near 44 GHz (`notes/rc_stage-cm-loop.md`). In the differential mode
each of those capacitors sits on x1, so a 220 pH inductor across x1a and x1b resonates them out with
the collectors' own capacitance. It carries no common-mode current, and the CE devices' fundamental
then reaches the CB emitters with a step-up of only 1.05 to 1.16.

The record `records/ribbon_coupling.txt` (`make records/ribbon_coupling.txt`, extracted stage, run
on the final design) compares the coils as designed with the same coils uncoupled, once at the
designed differential inductance (73.5 pH each, no coupling) and once at the designed coil (52.5 pH
each, no coupling):

| interstage | corner | S21 | OP1dB | peak PAE | AM-PM |
|---|---|---|---|---|---|
| ribbon cell, 52.5 pH, k 0.4 (design) | tt | 17.16 dB | 7.27 dBm | 21.6 % | 0.82 deg |
| uncoupled, 73.5 pH (equal L_dm) | tt | 17.16 dB | 7.49 dBm | 20.8 % | 0.67 deg |
| uncoupled, 52.5 pH (equal L) | tt | 16.79 dB | 7.52 dBm | 21.1 % | 0.88 deg |
| ribbon cell, 52.5 pH, k 0.4 (design) | ff_hot | 15.33 dB | 8.10 dBm | 18.5 % | 1.44 deg |
| uncoupled, 73.5 pH (equal L_dm) | ff_hot | 15.33 dB | 8.20 dBm | 17.9 % | 0.96 deg |
| uncoupled, 52.5 pH (equal L) | ff_hot | 15.03 dB | 8.19 dBm | 18.3 % | 1.17 deg |

At equal differential inductance the small-signal response is the same to the last digit, because
the balanced circuit never excites the common mode, and the coupling gives the smaller coil the
larger coil's gain: uncoupled at the same 52.5 pH the stage has 0.30-0.37 dB less S21 and a lower
differential K. Under drive the final design no longer shows the benefit that the same record
showed before the output-power work (0.6 to 1.0 dB more OP1dB, 5 to 6 points more PAE): the coupled
coils give 0.2 to 0.7 points more peak PAE, but 0.1 to 0.25 dB less OP1dB and more AM-PM (0.82
against 0.67 deg at tt, 1.44 against 0.96 deg at ff_hot) than the uncoupled coil of equal
differential inductance. The record does not say why; the interstage now carries the x1 tuning
inductor and the joined CB returns, which both act on the common mode that the coupling lowers. So
on this design the crossed coils buy the small-signal gain of a larger coil from a smaller one, and
AM-PM stays far inside the specification's 3 deg with or without them, but they do not flatten it.

## Output power

The stage is current-limited at its 14 mA and, at the slow corners, voltage-limited at vcc 1.9 V,
so the output P1dB at 50 ohm is what the stage gives into its best load, less what the output
network loses. Three things were changed to close the slow corners:

- The output pair's common-mode damping now sits at its source. The two CB decoupling returns meet
  at one node that reaches ground through 1 pF, so the bases stay capacitive in the common mode,
  and damping_out keeps only 25 fF a side (about 27-30 fF a side at 28 GHz). The balun can then
  present the stage's optimum.
- Both baluns are on a model that can be drawn: any winding taken whole couples at most 0.9 to
  another, and every winding has Q 12 at 28 GHz on its whole (differential) inductance.
- The CE ballasts are 35 um (about 18 kohm). At ss_hot beta is near 290, and the rectified base
  current through the ballast held the stage current, so the fundamental compressed early.

The loss chain at the slow corners, on the extracted stage:

| figure | ss_hot | ss_cold | record |
|---|---|---|---|
| OP1dB into a lossless load at the core's output ports, 58 + j135 ohm | 8.12 dBm | 8.40 dBm | `make records/load_pull.txt` |
| load that the output balun presents there, with damping_out | 59.5 + j137 ohm | 59.5 + j137 ohm | `make records/balun_out.txt` |
| two-coil bound at that load with the ports' capacitance as built | 74.3% | 74.3% | `alyribbonamp.balun` |
| balun efficiency, ports to 50 ohm (AC, small signal) | 71.2% | 71.2% | `make records/balun_out.txt` |
| collector power reaching 50 ohm under drive (p_50/p_col) | 71.3% | 71.2% | `make records/stage_currents.txt` |
| OP1dB at 50 ohm | 6.39 dBm | 6.65 dBm | `make records/stage_currents.txt` |
| stage current rise by OP1dB | +4.6% | +5.5% | `make records/stage_currents.txt` |
| CB/CE fundamental ratio, small signal | 1.15 | 1.13 | `make records/stage_currents.txt` |

The less inductive load of the load-pull (42 + j117 ohm) gave 8.11 dBm at ss_cold, and at ss_hot
its run stopped on a time step. The balun's efficiency sits 2.7 points below the bound, most of it
in damping_out's 9 kohm legs and the capacitors' series resistance. The records were made on the
final design with the drive sweep of the drive bench, and the electrical table below gives the CI
run's own figures. Its peak PAE counts the stage's collector supply (vccpa) alone; on every supply
the same run gives 9.88% (ff_hot) to 11.31% (ss_cold) on the extracted stage, as the note under
the table says.

## Breakdown and the cascode bias

The upper (common-base) devices' collectors swing around vccpa and reach 3.11 V (ss_hot) to 3.69 V
(ff_cold) over the drive sweep at the five corners (collector_peak_v of the drive bench on the
extracted stage, CI run of c2c50ca), and their largest Vce at OP1dB is 2.30-2.81 V (stage-currents
record's runs, `notes/cb_bias-x2-headroom.md`), above the npn13G2's 1.6 V BVceo. BVceo is the limit of a device whose base is open, where the avalanche current at the collector
junction flows into the base and is multiplied by the current gain. The upper devices' bases are
held at a low impedance instead at RF. cb_bias sets vcb from a divider of a few hundred ohms with
2.4 pF of cap_cmim, and the bases are fed from it through 1 kohm and then 230 ohm a half. In rc_stage
each half's bases have eight 385 fF cap_cmim on their own return (gcba, gcbb). The two returns meet
at one node, so the differential mode sees each return to a virtual ground (a few ohms at 28 GHz),
and the common mode sees the node's 1 pF. At DC the bases now see about 1.2 kohm, above the plan's
400 ohm budget for the CB base feed, and that item stays open in `signoff/pending`. The avalanche
current then leaves through the base, and the collector can swing toward the collector-base
breakdown. The kit's model carries that avalanche: one CB device with its emitter current forced
turns its DC base current round at Vcb 0.80-1.12 V over the corners (`records/cb_avalanche.txt`, DC
run of the device model), and under drive the stage's CB bases pass about 21 uA (ff_cold) and 36 uA (ff_hot) back into the
feed at OP1dB, which lifts them about 40-45 mV through the 1.2 kohm (stage-currents runs, extracted
stage); the drive figures include it (`notes/cb_bias-x2-headroom.md`).

The lower (common-emitter) devices' bases are fed through 18 kohm ballasts, a high impedance at DC,
so BVceo applies to them. The cascode node x2 sits between 0.63 V (ss_hot) and 0.81 V (ff_cold) over
the corners (`records/stage_currents.txt`, the final design), because cb_bias tracks the stage's Vbe
and the 1 kohm feed drops the CB base current, and the
interstage swing is kept small (omega L_dm I_peak near 0.16 V). The lower devices' Vce then stays below 1.5 V peak over the
whole drive sweep at every corner (the row vce_lower_peak below, 1.05 V at worst, ff_cold). At
OP1dB the CB, not the CE, sits at its knee: with x2 moved 0.1 and 0.2 V lower in copies, OP1dB rises
at every corner run (6.39, 6.68 and 6.80 dBm at ss_hot), while the CE's largest Vbc at OP1dB reaches
0.55-0.67 V (`records/x2_headroom.txt`, extracted stage). cb_bias was not moved to take that gain.

## Ports and supplies

The analog macro is `alyribbonamp` (`design/alyribbonamp.sp`), and the logic block `sar_trim`
(`rtl/sar_trim.sv`) drives its DAC bits from the comparator's output.

| port | block | direction | level | use |
|---|---|---|---|---|
| rfin | alyribbonamp | input | RF | 50 ohm single-ended input, the balun's other end on gnd |
| rfout | alyribbonamp | output | RF | 50 ohm single-ended output |
| vccpa | alyribbonamp | supply | 1.9 to 2.1 V | output balun centre tap, the stage's collector supply (14 mA) |
| vcc | alyribbonamp | supply | 1.9 to 2.1 V | bias: DAC fold and mirror, cb_bias, replica and comparator |
| vdd | both | supply | 1.08 to 1.32 V | DAC gates, comparator output, logic |
| gnd | both | ground | | emitters, balun returns, logic |
| iref | alyribbonamp | input | about vcc - 0.2 V | reference current of 0.875 mA drawn out of the pin |
| d4..d0 | alyribbonamp | input | vdd logic | DAC code from sar_trim's code[4:0] |
| cmp | alyribbonamp | output | vdd logic | 1 while the replica current is below the reference |
| clk | sar_trim | input | vdd logic | 10 MHz |
| rst_n | sar_trim | input | vdd logic | asynchronous reset, active low, released through two flip-flops |
| start | sar_trim | input | vdd logic | a rising edge starts a trim |
| done | sar_trim | output | vdd logic | high from the end of a trim to the next start |

The operating range is -20 to 85 C. The supplies may come up in either order (the row startup_iq
holds for both orders and for 10 ns and 10 us ramps).

## Trim sequence

After reset the logic holds the DAC at mid code 16, so the stage idles near 14 mA before any trim
(the row iq_pretrim, and startup_iq from a supply ramp). The sequence is:

1. Bring up vcc, vccpa and vdd, with the reference current flowing, and hold rst_n low.
2. Release rst_n once the supplies have settled. The logic leaves reset on the second clock edge.
3. Raise start. The logic tries each bit from the MSB down, keeps it when cmp is 1 and clears it
   otherwise.
4. done rises 30 clock periods (3.0 us at 10 MHz) after the edge that took start. The code holds
   until the next start, and a new rising start trims again. The code does not follow temperature
   or supply after the trim (at code 16 the current is 13.53 mA at ss_cold and 13.10 mA at ss_hot,
   row iq_pretrim of the CI run in the electrical table), so a new start retrims after either has
   moved.

Each bit waits SETTLE_CYCLES periods before the comparator is sampled, then passes two flip-flops.
SETTLE_CYCLES is 4, so the comparator has 400 ns after each code change. The comparator's
transient bench (`records/cmp_settle.txt`) steps the code from 16 LSB of overdrive of the opposite
sign to a residual of 1/4 LSB on the schematic netlists: cmp comes right within 95 to 160 ns at the five corners, and within
273 ns over 20 mismatch seeds at tt and ss_hot (`records/cmp_settle_seeds.txt`).

The cosim bench runs the RTL in Icarus through ngspice's d_cosim against the transistor bias blocks
and the extracted stage, from vcc and vdd ramping up from zero, with a 10 MHz clock of 2 ns edges
through 50 ohm. The logic leaves reset at 2.5 us, takes start at 3.05 us and raises done at
6.05 us at every corner (row sar_cosim). It picks the same code as the nutmeg search of the RF
benches at every corner (`records/search_match.txt`), and with Iref 1/16 LSB on either side of the
edges below codes 8 and 24 it ends on the expected code at every corner (`records/cosim_cases.txt`).

The logic is routed by the kit's stock OpenROAD flow (`flow/run.sh`, the flow bench of CI) at
10 MHz, repaired and timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a 5%
derate. It has 95 standard cells in 1607.6 um2 (`make flow`, `notes/sar_trim.md`), with no routing
or KLayout DRC violation. The slacks are
the rows flow_setup and flow_hold of the table. `notes/sar_trim.md` describes the logic and its
testbench.

## Quiescent current before and after trim

Before trim the DAC sits at code 16, and the stage current follows process and temperature: the
row iq_pretrim gives 13.10 mA (ss_hot) to 15.09 mA (ff_hot) with no mismatch. The trim brings the nominal current to 13.87 mA (ff_cold) to 14.18 mA (tt)
(`records/trim_nominal.txt`, schematic netlists, which give the same DC as the extracted stage).
With mismatch, the CI run's 20 fixed seeds a corner give the iq_trim
range of the table below, and the 200-seed records (`records/trim_seeds.txt`,
`records/trim_seeds_crossings.txt`) give a mean +- 3 sigma of 12.96 to 15.04 mA at ff_cold, the widest corner, and 13.26 to 14.74 mA at
ss_hot, the narrowest (35 um ballasts, schematic netlists). The plot `iq_trim.png` below
shows the current of each seed before and after trim. The budget behind these figures is in
`doc/design_review.rst`.

## Electrical characteristics

Every figure comes from `signoff run signoff/alyribbonamp.toml`, the run of CI, on the netlist that
its last column names. The limits are the specification's. Cells with mismatch seeds give the least
and greatest value over the seeds, with their count.

<!-- electrical table: made by make tables (python3 -m alyribbonamp.datasheet) from the CI run (.ci/run on a clean clone with an empty HOME) of commit 46995f3 -->
Figures from the CI run (.ci/run on a clean clone with an empty HOME) of commit 46995f3.

| row | limit | unit | tt | ss_hot | ss_cold | ff_cold | ff_hot | status | netlist |
|---|---|---|---|---|---|---|---|---|---|
| gain_28g_tt | ≥ 6 | dB | 17.16 |  |  |  |  | met | rc_stage extracted, others schematic |
| op1db_tt | ≥ 6 | dBm | 7.268 |  |  |  |  | met | rc_stage extracted, others schematic |
| gain_28g | ≥ 6 | dB | 17.16 | 16.17 | 18.32 | 17.82 | 15.33 | met | rc_stage extracted, others schematic |
| op1db | ≥ 6 | dBm | 7.268 | 6.39 | 6.652 | 7.877 | 8.095 | met | rc_stage extracted, others schematic |
| pae_peak | ≥ 15 | % | 21.57 | 22.6 | 23.99 | 19.08 | 18.51 | met | rc_stage extracted, others schematic |
| ampm | ≤ 3 | deg | 0.8215 | 1.724 | 0.9921 | 0.5094 | 1.439 | met | rc_stage extracted, others schematic |
| vce_lower_peak | ≤ 1.5 | V | 0.9428 | 0.8129 | 0.8674 | 1.046 | 1.029 | met | rc_stage extracted, others schematic |
| k_dm | ≥ 1 |  | 1.969 | 2.734 | 2.334 | 1.524 | 1.655 | met | rc_stage extracted, others schematic |
| delta_dm | ≤ 1 |  | 0.7789 | 0.7753 | 0.7826 | 0.7811 | 0.7743 | met | rc_stage extracted, others schematic |
| k_cm | ≥ 1 |  | 1.535 | 1.702 | 1.468 | 1.38 | 1.676 | met | rc_stage extracted, others schematic |
| delta_cm | ≤ 1 |  | 0.841 | 0.8211 | 0.8438 | 0.8435 | 0.8346 | met | rc_stage extracted, others schematic |
| iq_trim | ≥ 12.88 and ≤ 15.12 | mA | 13.46 to 14.39 (20) | 13.22 to 14.44 (20) | 13.41 to 14.57 (20) | 13.2 to 14.5 (20) | 13.23 to 14.43 (20) | met | rc_stage extracted, others schematic |
| iq_pretrim | reported | mA | 14.18 | 13.1 | 13.53 | 14.8 | 15.09 | reported | rc_stage extracted, others schematic |
| pq_total | ≤ 60 | mW | 56.89 |  |  |  |  | met | rc_stage extracted, others schematic |
| bias_loop_pm | ≥ 45 | deg | 68.94 | 73.54 | 70.29 | 63.83 | 67.96 | met | bias_dac schematic |
| startup_iq | ≥ 10.5 and ≤ 17.5 | mA | 14.18 | 13.1 | 13.53 | 14.8 | 15.09 | met | rc_stage extracted, others schematic |
| model_gain | ≤ 0.5 | dB | 0.06434 | 0.0581 | 0.02907 | 0.07621 | 0.07576 | met | model fitted to the extracted stage |
| sar_logic | ≤ 0 |  | 0 |  |  |  |  | met | RTL in Icarus |
| flow_setup | ≥ 0 | ns | 78.61 |  |  |  |  | met | routed logic |
| flow_hold | ≥ 0 | ns | 0.1359 |  |  |  |  | met | routed logic |
| flow_violations | ≤ 0 |  | 0 |  |  |  |  | met | routed logic |
| sar_cosim | ≥ 12.88 and ≤ 15.12 | mA | 14.18 | 13.91 | 13.95 | 13.87 | 14.15 | met | rc_stage extracted, others schematic |
| imd3 | ≤ -30 (stretch) | dBc | -30.64 | -28.19 | -29.3 | -29.59 | -30.63 | stretch, missed | model fitted to the extracted stage |
| s11 | ≤ -10 (stretch) | dB | -17.01 | -19.16 | -23.3 | -12.5 | -12.08 | stretch, met | rc_stage extracted, others schematic |
<!-- end of electrical table -->

pae_peak counts the stage's collector supply (vccpa) alone, as the specification's row defines it,
and is the largest of the drive bench's eight points, which end 3 dB past the estimated input
P1dB, so it is a lower bound on the largest PAE over drive. On every supply (vccpa, vcc with the
replica and the reference current, and vdd) it is 9.88% (ff_hot) to 11.31% (ss_cold)
(pae_total_pct of the drive bench in the same run, on the extracted stage).

The stage alone has its own configuration, `signoff/rc_stage.toml` (DRC, LVS, extraction and the
gain row on the extracted stage), which ends in SIGNOFF PASS.

## What is not met

In the CI run named above every binding row is met at every corner, and of the two stretch rows
s11 is met and imd3 is missed at three corners (-28.2 dBc at ss_hot, -30.6 dBc at best). rc_stage
ends in SIGNOFF PASS; alyribbonamp ends in SIGNOFF OPEN, because one planted fault is not caught.
`signoff/pending` lists what stays open:

- The planted fault crossing_swapped (the ribbon coils' x2 ports swapped) is not caught: no row of
  the sp or cm bench moves past its limit with it.
- The stretch row imd3 (-30 dBc) is given in the table. It follows the output P1dB at each corner.
- The CB bases' DC feed is about 1.2 kohm, above the plan's 400 ohm budget, since the 1 kohm holds
  the common-mode K below 10 GHz. The avalanche current that turns the CB base current round at
  the fast corners lifts the bases about 40-45 mV through it (see "Breakdown and the cascode bias").
- At the chosen load the CB's least Vce at OP1dB is 0.09-0.13 V at the fast corners, below its knee
  (`records/load_pull.txt`), where the plan holds it above.
- The Iq budget with a 0.5 K warmer stage added to the seed runs: the 200-seed records hold mean
  +- 3 sigma inside the window at every corner (12.96-15.04 mA at ff_cold), but the warm-stage term
  (+1.09% at ff_cold, `records/trim_warm_stage.txt`) would take ff_cold's upper end to about
  15.20 mA.

## Curves

![S-parameters](sparams.png)

![Drive sweep](drive.png)

![Quiescent current over the seeds](iq_trim.png)

![rc_stage layout](rc_stage_layout.png)

The plots are made by `make plots` from the same runs as the table: S-parameters from the sp bench,
the drive sweep from the drive bench (eight single-tone transients at 28 GHz) and Iq from the trim
bench's 20 seeds a corner. `make touchstone` writes each corner's S-parameters to
`build/touchstone/` as Touchstone files.

## Behavioural model

`alyribbonamp/model.py` maps the input envelope to the output with Rapp's AM-AM form and a
Saleh-type AM-PM,

    A(r) = G r / (1 + (G r / A_s)^(2p))^(1/(2p))
    Phi(r) = phi_0 + alpha u^2 / (1 + beta u^2),   u = G r / A_s

with the small-signal gain G, the output saturation A_s, the smoothness p and the phase terms fitted
at each corner. The model bench runs the trim, an AC run at 28 GHz and its own eight-point drive
transient of the extracted stage, fits the model and gives the two-tone IMD3 (two tones 100 MHz
apart at 0 dBm each at the output) from the fitted model.

Fitted at each corner by the model bench of the CI run of commit c2c50ca (S21 from its own AC run,
G the model's small-signal gain, OP1dB the model's):

| corner | S21 (dB) | G (dB) | A_s (dBm) | p | alpha (deg) | beta | OP1dB (dBm) | IMD3 (dBc) | fit rms (dB, deg) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 17.16 | 17.10 | 8.40 | 2.98 | -10.37 | 0.00 | 7.38 | -30.6 | 0.060, 1.25 |
| ss_hot | 16.17 | 16.11 | 7.60 | 2.91 | -11.69 | 0.15 | 6.53 | -28.2 | 0.057, 1.16 |
| ss_cold | 18.32 | 18.29 | 8.04 | 2.67 | -10.01 | 0.02 | 6.77 | -29.3 | 0.045, 1.15 |
| ff_cold | 17.82 | 17.74 | 9.06 | 2.73 | -14.21 | 0.00 | 7.85 | -29.6 | 0.062, 1.92 |
| ff_hot | 15.33 | 15.25 | 8.55 | 4.15 | -11.85 | 0.00 | 8.04 | -30.6 | 0.064, 1.52 |

The model's small-signal gain lies within 0.08 dB of the transistors' S21 at every corner (row
model_gain, at most 0.5 dB). Its OP1dB lies -0.05 to +0.14 dB from the drive bench's (row op1db in
the table above). The phase falls with drive at every corner; the fit leaves beta near zero except
at ss_hot (0.15) and ss_cold (0.02), so the AM-PM term is mostly alpha u^2, with 1.15 to 1.92 deg
rms. The model is memoryless, so it carries no bias drift under
drive and no frequency response beyond 28 GHz. `notes/model-transient-step.md` gives the reason
for its time step.
