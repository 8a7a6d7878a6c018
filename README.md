# alyribbonamp

alyribbonamp is a 28 GHz differential cascode power amplifier on IHP SG13G2, hard IP for the
transmit path of a 28 GHz IoT radio. Each half has sixteen npn13G2 common-emitter devices under a
common-base pair on a 2.0 V supply. The interstage coils of the two halves cross and couple (the
ribbon cell), so that their mutual inductance restores the impedance that the lower devices'
output capacitance takes and keeps AM-PM flat. Lumped baluns match both ends to 50 ohm. A 14 mA
quiescent current is set by a 5-bit bias DAC that a successive-approximation search trims against
a reference current.

```
                                                                vccpa (centre tap, 2.0 V)
  rfin  +----------+ inp  +---------------------------------+ outp +-----------+  rfout
 50 ohm-| balun_in |------| rc_stage  CE: 16 x Nx1 a half  |------| balun_out |- 50 ohm
        |          |------|           CB: Q2a, Q2b          |------|           |
        +----------+ inn  +--+------+---x1a x1b x2a x2b--+--+ outn +-----------+
                             | vbce |   ribbon_coils     | vcb    (gcba, gcbb: 15 pH to ground)
   d4..d0 +----------+       |      |   (crossed, k)     |   +---------+
  ------->| bias_dac |-------+      |                    +---| cb_bias |
          +----------+       vbce   |                        +---------+
                             v      |
   cmp    +--------------------------------------------+
  <-------| isense: replica 16 x Nx1, Rs, Rs', 5T OTA  |<--- iref (bench reference, 0.875 mA)
          +--------------------------------------------+
```

| block | file | what it holds |
|---|---|---|
| rc_stage | `cells/rc_stage.sp` | 2 x 16 ballasted CE devices, CB devices with split base decoupling, common-mode damping |
| ribbon_coils, balun_in, balun_out | `design/passives.sp` | coupled lumped coils, Q 12 at 28 GHz, kit capacitors |
| bias_dac | `cells/bias_dac.sp` | resistor-fed unit current, 5-bit DAC, fold to vcc, ballasted mirror diode that sets vbce |
| cb_bias | `cells/cb_bias.sp` | Vbe multiplier divider for the CB bases |
| isense | `cells/isense.sp` | replica of half the stage, Rs and Rs', comparator |
| top level | `design/alyribbonamp.sp` | `alyribbonamp` and the part between the baluns, `alyribbonamp_core` |

## Results

Figures from `signoff run signoff/alyribbonamp.toml` (the run that `make check` and CI make) on the
commit that carries this table, all on the schematic netlists: no block is drawn yet. "Worst" is the
worst value over the five corners (tt, ss_hot, ss_cold, ff_cold, ff_hot), and over 20 fixed
mismatch seeds a corner for iq_trim.

| row | limit | tt | worst, where | met |
|---|---|---|---|---|
| gain_28g_tt | >= 6 dB | 18.99 dB | | yes |
| op1db_tt | >= 6 dBm | 8.50 dBm | | yes |
| gain_28g | >= 6 dB | 18.99 dB | 16.05 dB (ss_hot) | yes |
| op1db | >= 6 dBm | 8.50 dBm | 6.37 dBm (ss_hot) | yes |
| pae_peak | >= 15 % | 27.6 % | 25.0 % (ss_hot) | yes |
| ampm | <= 3 deg | 1.54 deg | 2.98 deg (ff_hot) | yes |
| vce_lower_peak | <= 1.5 V | 1.07 V | 1.15 V (ff_cold) | yes |
| k_dm | >= 1 | 8.05 | 6.08 (ff_cold) | yes |
| delta_dm | <= 1 | 0.918 | 0.932 (ff_cold) | yes |
| k_cm | >= 1 | 2.31 | 1.95 (ff_cold) | yes |
| delta_cm | <= 1 | 0.861 | 0.865 (ss_cold) | yes |
| iq_trim | 12.88 to 15.12 mA | 13.45 to 14.97 mA | 12.98 mA (ff_cold) to 15.05 mA (ss_cold) | yes |
| iq_pretrim (reported) | | 14.07 mA | 12.40 mA (ss_hot) to 16.07 mA (ff_hot) | |
| pq_total | <= 60 mW | 42.2 mW | | yes |
| s11 (stretch) | <= -10 dB | -7.09 dB | -4.52 dB (ff_cold) | no |
| model_gain, imd3 (stretch), sar_logic, sar_cosim, flow_setup, flow_hold, flow_violations | | | | not built yet |

Every item not met stands in `signoff/pending` with its reason, so the run ends in `SIGNOFF OPEN`.
The margins that matter most are AM-PM at ff_hot (0.02 deg), OP1dB at ss_hot (0.37 dB) and the
trimmed current at ff_cold and ss_cold (about 0.1 mA each side). The long runs behind the design
review (`doc/design_review.rst`) are kept in `records/`, each naming the make target that made it.
The plots `doc/sparams_tt.png` and `doc/drive_tt.png` are made by `make plots` from the `make` runs
at tt.

## Use

`make` simulates the amplifier at the typical corner (S-parameters and the drive sweep) and prints
its figures. `make check` runs the Python tests and `signoff run` on every configuration in
`signoff/`. `make records` reruns the long sweeps whose results are kept in `records/`.
`.ci/run` installs what it needs and runs `make check`, then prints `signoff/pending`.

The project needs these tools on the machine:

- `signoff`, the project's sign-off command. It simulates the benches at every corner of the
  specification and judges each row. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
  means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`.
- Python 3 with numpy, scipy, scikit-rf, pytest and matplotlib (`requirements.txt`).

## Layout of the repository

`cells/` leaf blocks, `design/` top level and passives, `benches/` ngspice decks, `alyribbonamp/`
the measurements (Python), `signoff/` the sign-off configuration and the pending list, `tests/`
pytest with its planted faults, `records/` results of runs too long for CI, `doc/` the design review,
`notes/` design failures with their cause and fix.
