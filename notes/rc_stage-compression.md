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
top point 7 dB past compression. That inflated the lower device's peak Vce to 1.41 V. The estimate
in the drive testbench was moved to -10 dBm, which puts the sweep back at -6 to +3 dB around P1dB.

## Input match
The shorter ballast has less capacitance to the substrate, so each base presents less capacitance.
S11 at 28 GHz fell from -13.4 dB to -7.4 dB at tt and -4.5 dB at ff_cold. The input balun was not
retuned.
