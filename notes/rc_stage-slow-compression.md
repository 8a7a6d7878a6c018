# rc_stage: compression at the slow corners

Each CE emitter takes its DC base current through its own rppd ballast from vbce. Under drive the
rectified base current rises, the ballast drop rises with it, and the junction's DC voltage falls,
so the collector's DC current is held and the fundamental compresses early. At ss_hot the stage
current rose by only 4.7% by OP1dB, against 14.75% at tt, with no device near a limit. We measured
why, and shortened the ballast as far as the trimmed Iq spread allows.

## Measurement

The figures below come from a copy of the stage-currents testbench in the build folder (not
committed, as that testbench is being extended elsewhere). The copy adds these saves to the
original and writes them to a second record:

- vbce (`v(xdut.xcore.vbce)`)
- each side-a CE device's base current (`@q.xdut.xcore.xstage.<instance>.qnpn13g2[ib]`) and its
  internal base net (the net between the ballast and the device), both listed from the run's
  cells.spice by collector on x1a and emitter on gnd
- the side sums of the CE `[ic]` that the original already forms

All 16 side-a devices were saved at tt. At ss_hot the run with 16 devices did not finish within the
bench's 30 minutes, so it was repeated with four of the 16 (scaled by 4) and a 60 minute limit.
Every figure is an average over each point's 30 measured cycles, except the largest Vbc, which is
the largest instantaneous base-to-x1 voltage over those cycles. Commands, rc_stage extracted,
commit 600fbe2:

    signoff sim build/comp/comp.toml stage_dc --corner tt -j 2
    signoff sim build/comp/comp.toml stage_dc --corner ss_hot -j 1      (in a copy of 600fbe2)

The output powers and OP1dB of these runs equal the committed stage-currents record (6.339 dBm at
tt, 5.146 dBm at ss_hot).

### tt (27 C, beta 741)

| point | Pin (dBm) | vbce (V) | base DC (V) | ballast drop (mV) | Ib a device (uA) | Ic a side (mA) | beta | largest Vbc (V) |
|---|---|---|---|---|---|---|---|---|
| 0 | -28.47 | 0.8557 | 0.8403 | 15.35 | 0.601 | 7.131 | 741 | 0.113 |
| 1 | -14.47 | 0.8556 | 0.8389 | 16.72 | 0.655 | 7.521 | 717 | 0.229 |
| 2 | -12.97 | 0.8556 | 0.8383 | 17.29 | 0.678 | 7.683 | 709 | 0.254 |
| 3 | -11.47 | 0.8556 | 0.8375 | 18.04 | 0.707 | 7.900 | 698 | 0.284 |
| 4 (OP1dB) | -9.97 | 0.8555 | 0.8365 | 19.00 | 0.740 | 8.182 | 691 | 0.318 |
| 5 | -8.47 | 0.8555 | 0.8353 | 20.18 | 0.782 | 8.530 | 682 | 0.358 |
| 6 | -6.97 | 0.8554 | 0.8338 | 21.65 | 0.841 | 8.955 | 665 | 0.410 |
| 7 | -5.47 | 0.8554 | 0.8320 | 23.34 | 0.912 | 9.444 | 647 | 0.495 |

### ss_hot (85 C, beta 293)

| point | Pin (dBm) | vbce (V) | base DC (V) | ballast drop (mV) | Ib a device (uA) | Ic a side (mA) | beta | largest Vbc (V) |
|---|---|---|---|---|---|---|---|---|
| 0 | -26.35 | 0.8448 | 0.8023 | 42.50 | 1.498 | 7.011 | 293 | 0.143 |
| 1 | -12.35 | 0.8447 | 0.8001 | 44.60 | 1.572 | 7.178 | 285 | 0.261 |
| 2 | -10.85 | 0.8446 | 0.7992 | 45.44 | 1.602 | 7.248 | 283 | 0.287 |
| 3 (OP1dB) | -9.35 | 0.8446 | 0.7980 | 46.54 | 1.641 | 7.345 | 280 | 0.316 |
| 4 | -7.85 | 0.8445 | 0.7965 | 47.94 | 1.690 | 7.475 | 276 | 0.348 |
| 5 | -6.35 | 0.8444 | 0.7947 | 49.66 | 1.745 | 7.637 | 274 | 0.386 |
| 6 | -4.85 | 0.8442 | 0.7925 | 51.77 | 1.814 | 7.844 | 270 | 0.431 |
| 7 | -3.35 | 0.8441 | 0.7896 | 54.46 | 1.904 | 8.092 | 266 | 0.492 |

ss_cold under drive was not run.

### What holds the current

- vbce is not the cause. It falls by 0.2 mV over the whole sweep at both corners, so its source
  impedance at the envelope does not matter.
- The cause is beta at the corner. At ss_hot, beta is 293 against 741 at tt, so the same ballast
  drops 42.5 mV against 15.4 mV. With VT at 30.7 mV and 25.7 mV, the DC degeneration (1 plus the
  drop over VT) is about 2.4 at ss_hot and 1.6 at tt.
- Beta also falls under drive, by 4.4% to OP1dB at ss_hot and by 6.8% at tt, so the DC base current
  rises faster than the collector's. That fall is about the same share at both corners, but it
  acts through the drop, which is almost three times larger at ss_hot. At ss_hot point 1, half of
  the drop's 2.1 mV rise comes from the beta fall and half from the collector current's rise.
- At point 1 the junction's DC voltage has fallen by 2.2 mV at ss_hot and 1.4 mV at tt. With the
  junction held, the collector current would have risen by about 10% at ss_hot and 11% at tt. The
  ballast takes back 3/4 of that rise at ss_hot and half at tt.

The CE's largest Vbc at OP1dB is 0.32 V at both corners, so the CE's base-collector junction does
not conduct enough to set the rise at these points.

## Fix: shorter ballast

The ballast sets two things that pull opposite ways. At ss_hot its drop holds the class-AB rise.
At ff_cold, where beta is about 2090, its drop is only 4.8 mV and the DC degeneration about 1.24,
so it is there that the stage-to-replica mismatch is divided least and the trimmed Iq spread is
widest. The ballast length is therefore set by ff_cold's window and bought back at ss_hot.

Every CE ballast, every replica ballast and the four mirror-diode ballasts in bias_dac went from
l=50u to l=35u (about 26 to 18 kohm). The layout's ballast array (30 rppd, dummies included) is
drawn 35 um long, all in the same direction, and the base wires run on to the devices.

### Drive, rc_stage extracted

| corner | ballast | S21 (AC) | OP1dB | drive command |
|---|---|---|---|---|
| tt | 50u | 17.472 dB | 6.339 dBm | committed stage-currents record, commit 600fbe2 |
| tt | 35u | 17.291 dB | 6.843 dBm | `signoff sim signoff/alyribbonamp.toml drive --corner tt` |
| ss_hot | 50u | 15.35 dB | 5.146 dBm | committed stage-currents record, commit 600fbe2 |
| ss_hot | 35u | 15.199 dB | 5.498 dBm | `signoff sim signoff/alyribbonamp.toml drive --corner ss_hot` |

OP1dB rises by 0.50 dB at tt and 0.35 dB at ss_hot. The small-signal gain falls by 0.15 to 0.18 dB,
as the shorter rppd leaves less capacitance on each base and the input match moves. ss_hot is still
below the specification's 6 dBm. With the 35u ballast at ss_hot: PAE peak 22.7%, AM-PM 0.54 deg,
lower Vce peak 1.05 V. At tt: PAE peak 23.3%, AM-PM 0.26 deg, lower Vce peak 1.16 V.

### Trimmed Iq at ff_cold, 200 fixed seeds

`signoff sim signoff/alyribbonamp.toml trim --schematic --corner ff_cold --samples 200 -j 2`, then
`python3 -m alyribbonamp.seeds` on its runs:

| ballast | mean | sigma | mean - 3 sigma | mean + 3 sigma | ratio sigma |
|---|---|---|---|---|---|
| 50u (committed trim-seeds record) | 14.008 mA | 0.349 mA | 12.962 | 15.054 | 2.18% |
| 35u | 14.014 mA | 0.362 mA | 12.928 | 15.101 | 2.26% |

The window 12.88-15.12 mA holds at 35u, with 0.019 mA left at the top. The ratio's sigma rose by
3.7%, less than the 6% that a spread inversely proportional to the DC degeneration predicts. We
did not run a shorter ballast. Carrying the measured rise of sigma on to 30u puts mean + 3 sigma at
about 15.12 mA, on the limit, so 35u is the shortest we keep. Halving the ballast to 25u, which gave
0.8 dB on the schematic stage, would need another source of DC degeneration at the fast corners.

### Trim rows with the 35u ballast

`signoff sim signoff/alyribbonamp.toml trim --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2` (20
fixed seeds a corner, as in CI), commit 8c5f5d7. Every one of the 100 samples holds 12.88-15.12 mA:

| corner | nominal code | codes over the seeds | trimmed Iq over the seeds | sigma |
|---|---|---|---|---|
| tt | 16 | 13-18 | 13.139-14.484 mA | 0.343 mA |
| ss_hot | 18 | 16-21 | 13.501-14.458 mA | 0.247 mA |
| ss_cold | 17 | 15-20 | 13.373-14.416 mA | 0.268 mA |
| ff_cold | 14 | 12-17 | 13.135-14.368 mA | 0.309 mA |
| ff_hot | 14 | 11-17 | 13.053-14.527 mA | 0.372 mA |

The nominal codes (from `make records/trim_nominal.txt`) are those of the 50u ballast. Quiescent
power at tt is 56.94 mW.

### Bias loop and start-up

- `signoff sim signoff/alyribbonamp.toml loop --corner tt,ss_hot,ss_cold,ff_cold,ff_hot`, run in a
  copy of commit 8c5f5d7 whose vbce load carries the 35u ballast: phase margin 68.9 deg at tt, 73.5
  at ss_hot, 70.3 at ss_cold, 63.8 at ff_cold and 68.0 at ff_hot (at least 45).
- `signoff sim signoff/alyribbonamp.toml startup` with the same corners, commit 8c5f5d7: 14.20 mA
  at tt, 13.13 mA at ss_hot, 13.56 mA at ss_cold, 14.81 mA at ff_cold and 15.11 mA at ff_hot after
  either supply order (10.5-17.5 mA).

### DC at each corner

A short copy of the same testbench (the transient stopped at 0.2 ns, so only the trimmed operating
point is read) gives the ballast's drop at every corner, before and after the change
(`signoff sim build/comp/comp.toml quick --corner tt,ss_hot,ss_cold,ff_cold,ff_hot`, commit 600fbe2
and 8c5f5d7):

| corner | beta | drop, 50u | drop, 35u | ballast, 35u | x1 DC | x2 DC |
|---|---|---|---|---|---|---|
| tt | 742 | 15.3 mV | 10.7 mV | 17.9 kohm | 0.758 V | 0.761 V |
| ss_hot | 293 | 42.4 mV | 29.7 mV | 19.9 kohm | 0.691 V | 0.694 V |
| ss_cold | 635 | 19.2 mV | 13.5 mV | 19.6 kohm | 0.735 V | 0.738 V |
| ff_cold | 2087 | 4.8 mV | 3.3 mV | 16.0 kohm | 0.810 V | 0.812 V |
| ff_hot | 969 | 10.6 mV | 7.5 mV | 16.3 kohm | 0.774 V | 0.776 V |

The junction voltage, the currents and x1 and x2 do not move with the ballast, as the mirror diode's
ballast changed with the stage's.

## CB headroom at the slow corners

We did not change cb_bias. x2 sits at the DC values in the table above. The CE's largest Vbc at
OP1dB is 0.318 V at tt and 0.316 V at ss_hot (50u ballast, from the drive tables above). At ss_cold
the CE's base is 0.154 V above its collector at DC. The ss_cold drive sweep was not run, so the CE's
largest Vbc at OP1dB there is not measured.

## Not run

- The 200-seed trim record at ss_hot, ss_cold and ff_hot with the 35u ballast. It was started and
  stopped after 7 minutes, as it would not have finished in the time we had (about 13 s a sample).
  The committed trim-seeds record is therefore still that of the 50u ballast. At 50u the window
  left 0.38 mA beyond mean + 3 sigma at ss_hot, 0.25 mA at ss_cold and 0.11 mA at ff_hot, against
  ff_cold's 0.07 mA. ff_hot's degeneration falls from 1.35 to 1.24, and with sigma rising as it did
  at ff_cold we expect mean + 3 sigma near 15.05 mA there. That is an estimate, not a run.
- The drive sweep at ss_cold and at the fast corners, the cosimulation bench and the ballast
  record.
- The bias benches' vbce load (`benches/vbce_load.inc`, used by the loop and DAC-sweep benches)
  still holds 56 ballasts of l=50u, so the netlist test that ties it to the stage's ballast fails
  until it follows to l=35u.

## Run since

- The 200-seed trim record with the 35 um ballasts at ss_hot, ss_cold, ff_cold and ff_hot
  (`make records/trim_seeds.txt`, 3 cores, about 70 minutes): every one of the 800 samples holds
  (13.00-15.08 mA); mean +- 3 sigma 12.96-15.04 mA at ff_cold, 13.00-14.99 at ff_hot, 13.15-14.82 at
  ss_cold and 13.26-14.74 at ss_hot, with the stage-to-replica ratio's sigma 1.61% (ss_hot) to 2.26%
  (ff_cold). The ff_cold run above (12.93-15.10 mA) was a separate run of the same corner alone.
- `make records/trim_warm_stage.txt`, now at ff_cold too: with the stage 0.5 K warmer than the
  replica, Iq after trim rises 0.72% at tt, 0.57% at ss_cold, 1.09% at ff_cold and 0.85% at ff_hot,
  so ff_cold's mean + 3 sigma would reach about 15.20 mA; the budget stays open in `signoff/pending`.
- `make records/trim_nominal.txt`: the nominal codes did not move (16, 18, 17, 14, 14); Iq after trim
  13.87 (ff_cold) to 14.18 mA (tt).
- The bias benches' vbce load (`benches/vbce_load.inc`) now carries 35 um ballasts, and the drive
  sweep at every corner is in the stage-currents record.
