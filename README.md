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

RESULTS_TABLE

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
