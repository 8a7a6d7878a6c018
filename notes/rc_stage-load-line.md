# rc_stage: load line against output power at the slow corners

## Compression set by the base drive
With the 26 kohm ballast the output P1dB was still 4.8 dBm at ss_hot and 5.5 dBm at ss_cold, on a
119 ohm differential load line. We raised the load line by taking turns off the output balun's
secondary, expecting the output power at 1 dB compression to rise with the load resistance.

| secondary | load line | S21 ss_hot | OP1dB ss_hot | OP1dB ss_cold | least upper Vce at P1dB, ss_hot |
|---|---|---|---|---|---|
| 120 pH, 75 fF | 119 ohm | 14.78 dB | 4.81 dBm | 5.54 dBm | 0.70 V |
| 82 pH, 110 fF | 160 ohm | 15.73 dB | 5.60 dBm | 6.45 dBm | 0.57 V |
| 62 pH, 145 fF | 200 ohm | 16.25 dB | 5.95 dBm | 6.78 dBm | 0.46 V |
| 54 pH, 170 fF | 220 ohm | 16.38 dB | 5.96 dBm | 6.80 dBm | 0.41 V |

The gain drop against input power was almost the same for every load line (0.3 dB at 14 dB below
compression, 1 dB near -9 dBm in at ss_hot). The lower devices therefore compress at a fixed swing
on their junctions, and the output P1dB only follows the gain from the junctions to the load. That
gain grew far less than the load line. The balun loss rises as the secondary shrinks (85% of the
power reaches the port at 119 ohm, 80% at 220 ohm), the 2 kohm damping shunt takes a growing share,
and the upper devices' Vce at compression falls towards 0.3 V at ss_cold.

The 220 ohm step gave 0.01 dB, so the balun was left at 200 ohm. The output damping resistors were
raised from 1 kohm to 1.5 kohm each. That adds 0.24 dB of gain at ss_hot without any loss in the
balun, and the OP1dB at ss_hot rose to 6.17 dBm. The least common-mode K stays at 1.15 (ff_cold,
60 GHz). At the other corners the common-mode K near 4 GHz falls from about 3 to between 2.1 and 2.8.

## AM-PM at ff_hot
With the 200 ohm load line and 1.5 kohm damping, the AM-PM at ff_hot rose from 2.77 deg to 3.04 deg,
over the 3 deg limit. The figure is read up to 3 dB below the output P1dB, and that point moved up
with the P1dB to about 6.5 dBm. There the upper devices' Vce falls to about 0.5 V, and their
collector capacitance changes over each cycle. The load line can give up about 0.1 dB of gain at
the slow corners (ss_hot has 0.17 dB of margin), or the balun can be tuned for flat phase at
ff_hot. Neither has been tried.
