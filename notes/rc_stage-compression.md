# rc_stage: early gain compression under drive

## Ballast too large for class AB
With the 102 kohm ballast (70 mV drop, DC degeneration 2.8) the drive bench at tt gave an OP1dB of
5.05 dBm. The gain was already 0.6 dB down at -11 dBm in, while the stage current had risen by only
2.5%. Probing one emitter showed the cause. Its collector fundamental reached its DC current at that
drive, which is the class-A limit, and every rise of the rectified base current through the ballast
pulled the junction's DC voltage back down, so the average current could not follow.

A base feed that is stiff only at RF or envelope frequencies (a larger input capacitor, or the
ballast split around a bypass capacitor) does not change this. The settled average current under a
steady tone depends only on the ballast's DC resistance, and the capacitors only slow the settling.
A short settling time gave a better OP1dB for this reason alone, and it is not a real improvement.

The ballast was therefore shortened. The long rppd also loaded every base with its own
capacitance, so a shorter one raises the small-signal gain and moves the input match.

## Ballast length against trim spread
We ran the drive and trim benches at tt with the ballast at 80u, 50u and 30u (about 41, 26 and
15 kohm). OP1dB rose from 6.0 to 6.5 and 7.2 dBm. At 30u the trim spread reached +7.2% over the 20
mismatch samples, and one sample's operating point after the trim search did not converge (gmin and
source stepping both failed). At 50u all 20 samples converge, so 50u is used.

## Sweep placement
With the gain near 17 dB the input P1dB is near -10 dBm, so the sweep centred on -5 dBm drove the
top point 7 dB past compression. That inflated the lower device's peak Vce to 1.41 V. The drive
testbench now places its sweep from each corner's small-signal gain (an AC run after the trim),
toward an output P1dB of 8 dBm, so the points stay at -6 to +3 dB around P1dB at every corner.

## Input match
The shorter ballast has less capacitance to the substrate, so each base presents less capacitance.
S11 at 28 GHz fell from -13.4 dB to -7.4 dB at tt and -4.5 dB at ff_cold. The input balun was not
retuned.

## Attempt 3: load line and output damping
With the ballast at 26 kohm the output P1dB was 4.81 dBm at ss_hot and 5.54 dBm at ss_cold. The
gain drop against input power does not change with the load, so the lower devices compress at a
fixed junction swing, and only the gain from the junctions to the output port raises the output
P1dB. Two changes add that gain:

- The output balun's secondary is 62 pH with 145 fF (was 120 pH with 75 fF). The differential load
  at the collectors rises from 119 ohm to about 200 ohm, still resonant at 28 GHz. A 220 ohm load
  gave only 0.01 dB more, because the balun loss and the upper devices' Vce take the rest.
- The output damping resistors are 1.5 kohm each (were 1 kohm), so they take less of the signal.

| corner | S21 | OP1dB | peak PAE | AM-PM | lower Vce peak |
|---|---|---|---|---|---|
| tt | 19.54 dB | 8.19 dBm | 24.6% | 1.49 deg | 1.02 V |
| ss_hot | 16.49 dB | 6.17 dBm | 22.3% | 0.97 deg | 1.01 V |
| ss_cold | 18.67 dB | 6.97 dBm | 23.5% | 0.71 deg | 1.02 V |
| ff_cold | 21.63 dB | 9.49 dBm | 24.0% | 2.56 deg | 1.08 V |
| ff_hot | 18.96 dB | 9.46 dBm | 28.9% | 3.04 deg | 1.23 V |

The ff_hot row comes from a copy of the drive testbench with its sweep placed for an output P1dB
of 9 dBm, because the product sweep never reaches 1 dB of compression there (see below).

At 1 dB compression the upper devices keep only 0.23 V of Vce at tt and about 0.4 V at ss_hot.
The compression curve still shows no sign of their saturation.

The AM-PM at ff_hot is 3.04 deg, above its 3 deg limit. It is now read up to 6.5 dBm of output,
where the upper devices keep only about 0.5 V of Vce. This attempt is therefore not complete.
A slightly lower load line, or retuning the output balun for flat phase at ff_hot, is the next step.

The drive testbench then placed its sweep for an output P1dB of 6.5 dBm, and at ff_hot the new
P1dB lay beyond the top point. The placement now aims at 8 dBm. With it the product testbench
gives 9.56 dBm and 3.16 deg at ff_hot.

## Attempt 4: AM-PM at ff_hot
With the drive testbench placing its sweep toward an output P1dB of 8 dBm, the AM-PM at ff_hot read
3.16 deg at 6.56 dBm of output. The phase lags with drive, and the lag is already larger at the
lower collectors (x1) than at the output. It grows fastest once the upper devices' least Vce falls
below about 0.6 V.

We compared changes on a copy of the drive testbench with four points (the reference and the three
around the AM-PM point). It reproduced the product figure exactly. Phase shifts at ff_hot:

| change | S21 (AC) | phase at 6.56 dBm | phase near 7.1 dBm |
|---|---|---|---|
| none | 19.0 dB | -3.16 deg | -3.57 deg |
| L_dm 118 pH (k 0.49) | 19.2 dB | -2.99 deg | -3.38 deg |
| L_dm 90 pH (L 64 pH, k 0.4) | 18.4 dB | -2.74 deg | -3.15 deg |
| output trim 20 fF (was 7 fF) | 19.4 dB | -2.86 deg | -3.18 deg |

The larger interstage inductance and the output trim both raise the gain, so the output P1dB and
the power at which AM-PM is read move up with it, and the gain at a fixed backoff is lost again.
The smaller inductance lowers the gain but compresses less at a given output power, so we kept it.
The coils are now 64 pH each with k 0.4 (L_dm 90 pH), and their resistances were scaled to keep
Q 12 at 28 GHz.

| corner | bench | S21 | OP1dB | peak PAE | AM-PM | lower Vce peak | K |
|---|---|---|---|---|---|---|---|
| ff_hot | drive | 18.34 dB (AC) | 9.89 dBm | 27.6% | 2.98 deg | 1.13 V | |
| ss_hot | drive | 16.05 dB (AC) | 6.37 dBm | 25.0% | 1.01 deg | 1.03 V | |
| ff_cold | drive | 20.95 dB (AC) | 9.87 dBm | 26.9% | 2.51 deg | 1.15 V | |
| ff_cold | sp, cm | 20.95 dB | | | | | DM 6.08, CM 1.95 |
| tt | sp, cm | 18.99 dB | | | | | DM 8.05, CM 2.31 |

The output P1dB rose at both hot corners (ss_hot from 6.18 to 6.37 dBm), and the least common-mode K
at ff_cold rose from 1.15 to 1.95. The AM-PM at ff_hot meets its limit by only 0.02 deg, because the
higher output P1dB moves the point at which it is read up by 0.33 dB. The lag follows the upper
devices' Vce, which is near 0.42 V at that point, so more headroom for the upper devices at the fast
corners (a lower CB base voltage or smaller CB devices) is the next step. Neither has been tried.
