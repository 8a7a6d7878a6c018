# Ribbon coupling on the final design: no output-power benefit left

`make records/ribbon_coupling.txt` (sp and drive at tt and ff_hot, rc_stage extracted, capacitance
only) compares the ribbon coils as designed (52.5 pH each, k 0.4) with the same coils uncoupled at
the designed differential inductance (73.5 pH) and at the designed coil (52.5 pH). Made again on
the final design:

| interstage | corner | S21 | OP1dB | peak PAE | AM-PM | differential K |
|---|---|---|---|---|---|---|
| designed | tt | 17.16 dB | 7.27 dBm | 21.6% | 0.82 deg | 1.97 |
| uncoupled, 73.5 pH | tt | 17.16 dB | 7.49 dBm | 20.8% | 0.67 deg | 1.97 |
| uncoupled, 52.5 pH | tt | 16.79 dB | 7.52 dBm | 21.1% | 0.88 deg | 1.68 |
| designed | ff_hot | 15.33 dB | 8.10 dBm | 18.5% | 1.44 deg | 1.65 |
| uncoupled, 73.5 pH | ff_hot | 15.33 dB | 8.20 dBm | 17.9% | 0.96 deg | 1.65 |
| uncoupled, 52.5 pH | ff_hot | 15.03 dB | 8.19 dBm | 18.3% | 1.17 deg | 1.37 |

Before the output-power work the same record gave the coupled coils 0.6 to 1.0 dB more OP1dB and
5 to 6 points more PAE. Now they keep the small-signal part of the technique (a smaller coil with
a larger coil's gain and K) and 0.6-0.7 points of PAE, but give 0.1-0.25 dB less OP1dB and more
AM-PM than uncoupled coils of equal differential inductance.

Cause: not measured. Since the earlier record the interstage took the x1 tuning inductor, the CB
base returns were joined at one node, and the ballasts, baluns and damping changed; the first two
act on the common mode, which is what the coupling lowers (L (1 - k) against L (1 + k)). Which of
them took the benefit was not run.

Fix: none taken. The coils stay, crossed and coupled, as the specification asks; OP1dB and AM-PM
meet their rows with them at every corner. The datasheet and README say that the coupling does not
flatten AM-PM on this design. A run of the stage-currents bench on the uncoupled copy, with the
2f0 coil current compared, is what would name the cause.
