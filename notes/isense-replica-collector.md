# isense: holding the replica's collector at x1

## Why the sense moved to vcc
The replica's collectors sat on Rs, 0.2 V below vdd, while the stage's sit at x1 (0.70 to 0.80 V over
the corners). vdd therefore moved the replica's Vce, its heat and its Early effect, and the trimmed
current followed it (1.3 to 2.0% between vdd 1.08 and 1.32 V with mismatch off).

A cascode between Rs and the replica cannot hold x1 on a 1.08 V vdd. Rs leaves vdd - 0.2 = 0.88 V,
only 0.08 to 0.18 V above x1. An npn cascode saturates there. An lv NMOS follower needs its gate near
1.2 V, above vdd. An lv PMOS pass device could do it, but only inside a new loop with two high-impedance
nodes, which would need its own compensation and margin at every corner.

Rs and Rs' now hang from vcc. Under Rs, 24 one-emitter CB devices on the stage's vcb take the replica's
collectors, so rep sits at x2's level exactly as the stage's CE collectors do, and no supply moves it.
The comparator's inputs then sit at vcc - 0.2 V, so the OTA and its gain stage are hv devices on vcc,
and an hv NMOS with a weak lv PMOS pull-up shifts the decision down to vdd.

With mismatch off, the stage-to-replica ratio is now 1.333 (32 against 24 emitters) within 0.01% at
every corner (`make records/trim_nominal.txt`). It was 1.921 to 1.983 against 2 before.

## First hv OTA in triode
The first hv OTA had a strong-inversion mirror (10u/10u), meant to cut its share of the offset. Its Vsg
of 1.22 V put the pair's drains 10 mV above the tail, so the pair ran in triode and cmp stuck high at
the fast corners, where the trim then ended 2.9 mA high. The mirror is now 40u/8u in moderate inversion
(Vsg about 0.9 V, half the pair's gm), which leaves the pair 0.15 to 0.3 V of Vds. The trip lies
within the trip bench's 0.0025 LSB step of balance at every corner.
