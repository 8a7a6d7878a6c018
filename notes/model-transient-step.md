# Model bench: transient step and small-signal gain

The model's small-signal gain comes from the lowest point of a transient drive sweep and is judged
against S21 from an AC run of the same deck. With the drive bench's step (a 64th of a cycle, Gear
integration) the transient read the gain low and the phase behind the AC run. One small-signal
point at tt, 1 ns of settling and 16 measured cycles, against the AC run's 19.212 dB and -1.24 deg:

| step | gain (dB) | phase (deg) | time of the run, trim search included |
|---|---|---|---|
| period/64 | 19.061 | -3.72 | 29 s |
| period/128 | 19.172 | -1.88 | 42 s |
| period/256 | 19.196 | -1.41 | 70 s |

The error falls roughly with the square of the step, as Gear's second order gives, so it is the
integration and not the circuit. The model bench uses a 128th of a cycle. The whole eight-point
sweep at tt then fits a model gain 0.05 dB from S21, against 0.17 dB at a 64th.

The drive bench still steps at a 64th of a cycle, so its absolute gain reads about 0.15 dB low at
tt (the drive record of every corner shows 0.06 to 0.24 dB between the AC gain and the first point).
Its AM-PM is a phase difference and moves less: the largest shift of the model sweep at tt was
2.80 deg at a 64th and 2.65 deg at a 128th.

## Settling
Each point after the first settles 2 ns in the model bench. At tt, 4 ns moved the fitted OP1dB by
0.03 dB and the gain error by 0.002 dB, while the run took 60% longer.
