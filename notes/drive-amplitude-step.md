# Drive sweep: the amplitude step at ff_hot

With the CB returns joined, the new output balun and the 35 um ballasts, the drive sweep at ff_hot
stopped with 'timestep too small' at 63.55 ns, the start of the ramp to the last drive point (3 dB
above the estimated input P1dB), on a CE device of side a. The stage-currents record on commit
26d5ef3 and a drive run on a copy of commit 95a54ba stopped at the same time. The step took the
tone from 0.36 V to 0.43 V in 50 ps with the CE's base-collector junction about 0.5 V forward.

The drive, stage-currents and load-pull benches now move the amplitude over 200 ps. Each point
still settles 8 ns before its 30 measured cycles. The same drive at ff_hot with 200 ps (a copy of
95a54ba) ran to the end and gave 8.10 dBm of output P1dB, 18.5% peak PAE and 1.44 deg of AM-PM.

The same runs also showed how long a drive takes with the machine full. With nine or ten ngspice
runs on eight cores a drive corner took 27 to 30 minutes, past the bench's old 30 minute limit, so
the drive bench's limit is 45 minutes and the records' 60.
