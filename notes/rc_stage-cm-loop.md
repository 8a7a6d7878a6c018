# rc_stage: the common-mode loop

The extracted stage is held common-mode stable by the x1 damping network in ribbon_coils (200 fF
from each x1 to a midpoint, 2 ohm from the midpoint to ground). That network costs output power, so
we looked for the loop that it damps. Every figure here comes from copies of the project with the
network removed and nothing else changed, at ff_cold unless a corner is named, with rc_stage
extracted (capacitance only) and the bias blocks as schematics.

## Without the x1 network
`make records/cm_loop.txt` runs the cm bench and the cm_loop bench (`benches/cm_loop.sp`) at ff_cold
on the design and on a copy without the network. The cm_loop bench drives each site with 1 A into
both sides in phase and splits the node at one branch, so it gives the impedance a side looking into
the devices and looking into the rest of the circuit. A negative real part marks the active port.

| figure | with the x1 network | without it |
|---|---|---|
| least common-mode K, 1-60 GHz | 1.63 at 7.5 GHz | -6.03 at 44 GHz |
| common-mode K below 1 | nowhere | 26 to 56.5 GHz |
| common-mode \|S11\| above 1 (input pair) | nowhere | 30 to 54.5 GHz |
| common-mode \|S22\| above 1 (output pair) | nowhere | nowhere |

The common-mode two-port's reverse transmission is below 0.01, so its K follows \|S11\|. The
input pair is the active port, and the output side plays no part. The K of 0.2 near 54 GHz given in
"rc_stage: output P1dB and PAE on the extracted stage" (section "What the extraction adds") belongs
to the passives of that time. With today's passives the same removal gives -6.03 at 44 GHz.

Impedances a side in the common mode, without the network (the `## no_x1_network` part of the
record):

| site | looking into | 44 GHz (ohm) | 54 GHz (ohm) | least real part, 40-60 GHz |
|---|---|---|---|---|
| core input (inp, inn) | the core | -1.92 - j2.21 | -0.28 + j4.54 | -1.93 ohm at 45 GHz |
| stage input (inp_stage, inn_stage) | the CE inputs in the cell | -2.00 - j11.42 | -0.80 - j7.11 | -2.24 ohm at 40 GHz |
| stage input | the input bus, damping_in and port | 22.18 + j5.33 | 21.54 + j11.77 | |
| x1 | the CE collectors | 10.15 - j21.67 | 9.31 - j17.86 | 9.24 ohm at 60 GHz |
| x1 | the x1 bus, coil, x2 bus and CB | 6.10 + j17.05 | 4.99 + j20.77 | |
| x1 | the node as a whole | 23.89 + j9.31 | 29.45 + j1.31 | |
| x2 | the CB emitters | 5.37 + j0.82 | 4.34 + j1.07 | 3.29 ohm at 60 GHz |
| b2 | the CB bases and their feed | 3.27 - j26.72 | 4.04 - j21.56 | 3.25 ohm at 43 GHz |
| b2 | the decoupling and its 23 pH return | 0.00 + j5.14 | 0.00 + j6.84 | |

With the network, the x1 node is 14.83 - j4.81 ohm at 44 GHz and the CE inputs 2.03 - j12.70 ohm.

## The loop
The loop that goes unstable is the CE devices' own feedback through Cbc into an inductive x1 node.
In the common mode, x1 is a parallel tank: the CE collectors' capacitance against the coil path
(the x1 and x2 buses, the coil's common-mode inductance L (1 - k) and the CB emitters of about 5
ohm). Its reactance crosses zero near 55.5 GHz at ff_cold. Below that the node is inductive, and
through Cbc the CE inputs show a negative resistance of about 2 ohm a side, which the input bus,
damping_in and the port do not cover. The band where K is below 1 ends at 56.5 GHz, just above the
tank's resonance.

The x1 network worked by adding 200 fF a side and 4 ohm a side (the 2 ohm midpoint carries both
sides' current) at the coil end of the x1 bus. That pulls the tank below the band and leaves the
x1 node capacitive from 40 GHz up.

The decisive runs, each one change in a copy without the network:

- About 10 ohm with 4 pF from each x1 to ground, at the stage side of the x1 bus, lifts the
  common-mode K to 6.06 or more at every corner (least at 2-2.5 GHz). The same load at the coil
  side of the 35 pH x1 bus leaves it at -17.3 (51 GHz), because the bus keeps the stage's x1 node
  inductive. Both loads are seen by the differential mode too, so neither is a fix.
- Shortening the CB base return lowers K (23 pH: -6.03, 8 pH: -8.99, 4 pH: -9.06). The CB base is
  not the source.
- Bringing damping_in closer (20 pH instead of 100 pH) lowers K a little (-6.38).
