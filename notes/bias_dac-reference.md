# bias_dac: reference and DAC pitfalls

## Reference diode too narrow
The first hv PMOS reference diode (20u/2u) needed 1.18 V of Vsg at 40 uA. The follower's drain then sat
only 70 mV above its source and the follower ran in triode, which would have collapsed at ss_cold. The diode
and its mirror are now 80u/1u, which keeps the reference node near 1.2 V at tt.

## DAC gain set by drain voltage
Without a cascode the DAC drains sat at the fold node (near 1 V) while the bias diode sat at its own Vgs
(0.4 V). Channel-length modulation of the 2u-long sources then raised the DAC current by 15%, and the fold
node follows vcc, so the current moved with vcc. An lv NMOS cascode, biased by a diode stacked on the bias
diode, now holds the DAC drains near the bias diode's Vgs.

## Sweep deck in nutmeg
Each `op` opens a new plot, and vectors made before it are no longer found. The sweep deck makes its
vectors in the const plot (`setplot const`). In this ngspice, `min` and `max` reduce one vector and do
not take two arguments, so the deck compares with `if`.
