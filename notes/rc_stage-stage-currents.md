# rc_stage: stage currents under drive

The interstage sets how the CE current reaches the CB devices. With the 200 fF x1 damping
capacitors near series resonance with the coil-and-CB path, the CB carries more fundamental current
than the CE and cuts off first. To follow this while the interstage changes, we keep a record of the
currents at every drive point, made on the landed design now and again on the final one.

`make records/stage_currents.txt` runs the testbench `benches/stage_currents.sp` at tt and ss_hot with
rc_stage extracted. The testbench is a copy of the drive testbench with the same trim and sweep plan,
so its output powers and OP1dB equal those of the drive testbench. It also saves each side's device,
coil, x1-network and output-port currents, and `alyribbonamp.currents` prints two tables a corner.

## How the figures are taken

- Every figure is per side and sums the side's 16 CE and 10 CB devices. The stage DC current alone
  covers both sides, as in the drive testbench (from vccpa).
- The extracted netlist numbers its devices anew, so the testbench lists them at run time from the
  run's cells.spice. A CE device has its collector on x1 and its emitter on gnd, and a CB device its
  collector on the output and its emitter on x2. The replica and the dummies touch none of these
  ports. An npn13G2 on these ports in any other role, or unequal counts on the two sides, stops the
  post script.
- Currents are peak amplitudes at f0 and 2f0 over the same whole cycles as the drive figures. Least
  currents and voltages are taken over the same cycles.
- The CB/CE ratio is the ratio of the per-side fundamentals of the CB and CE collector currents.
- The point nearest P1dB is the one nearest in input power. The DC rise runs from the first
  (small-signal) point to that point.

The sides are summed in ngspice before the record is written, so the record holds 22 vectors
(about 100 MB a corner in the run folder) rather than 88.

| vector | positive |
|---|---|
| ce, cb | into the collectors (`[ic]`) |
| cbe | out of the CB emitters (`-[ie]`) |
| coil | through the coil from x2 to x1 |
| x1net | from x1 into the x1 network |
| load | from the stage's output port into the output network (the bus inductor's current) |

With these signs every DC current is positive (about 7 mA a side), except x1net, which carries none.

## What [ic] and [ie] hold

In a transient, ngspice's VBIC adds the intrinsic junction and diffusion charge currents to its
branch currents, so `[ic]` and `[ie]` include them. They leave out the overlap capacitances (cbeo,
cbco) and the extrinsic base-collector charge. The x1 wiring's capacitance is not in any device
current either. The record therefore prints the KCL rest at x1: the coil's fundamental less the x1
network's and the CE `[ic]`. It is 0.43 mA a side at small signal at tt against a CE fundamental of
0.50 mA, and 4.4 mA at the top point.

Because `[ie]` includes the base-emitter charge current, the least CB emitter current goes negative
once the CB is cut off for part of the cycle. The coil then pulls the stored charge back out of the
emitters. A least value near zero therefore marks the drive at which the CB starts to cut off.

## Impedance and power

- z_col is the differential voltage at outp and outn over half the difference of the two sides' CB
  `[ic]`, taken as the current out of the collectors. It is the load that the devices' own current
  sees, so it includes the stage's output capacitance.
- z_port uses the port current in place of `[ic]`, so it is the output network alone (buses,
  damping_out and output balun).
- p_col is the power at f0 into the output network at the stage's port, summed over both sides.
  p_50/p_col is the output network's efficiency.

## Results on the landed design

From `records/stage_currents.txt` (extracted stage). "P1dB" is the drive point nearest P1dB in input
power.

| figure | tt, small signal | tt, P1dB (point 2) | tt, point 3 | ss_hot, small signal | ss_hot, P1dB (point 1) |
|---|---|---|---|---|---|
| gain compression | 0 dB | 0.81 dB | 1.22 dB | 0 dB | 0.87 dB |
| CE fundamental | 0.50 mA | 3.07 mA | 3.69 mA | 0.79 mA | 4.01 mA |
| coil fundamental | 1.22 mA | 6.64 mA | 7.52 mA | 1.37 mA | 6.21 mA |
| x1 network fundamental | 0.86 mA | 4.80 mA | 5.53 mA | 1.14 mA | 5.35 mA |
| CB fundamental | 1.20 mA | 6.53 mA | 7.40 mA | 1.35 mA | 6.14 mA |
| CB/CE ratio | 2.39 | 2.12 | 2.00 | 1.71 | 1.53 |
| least CB emitter current | 5.91 mA | 1.06 mA | 0.44 mA | 5.62 mA | 1.14 mA |
| least CE collector current | 6.62 mA | 4.30 mA | 3.81 mA | 6.23 mA | 3.44 mA |
| stage DC current | 14.22 mA | 14.48 mA | 14.61 mA | 13.97 mA | 14.24 mA |
| z_col | 153.0 - j17.7 ohm | 152.9 - j17.7 ohm | 152.9 - j17.7 ohm | 118.0 - j62.4 ohm | 117.9 - j62.3 ohm |
| p_50/p_col | 0.70 | 0.70 | 0.70 | 0.71 | 0.71 |

- At tt the ratio falls from 2.39 to 2.12 by P1dB, and the stage current rises by only 1.9% (2.0% at
  ss_hot). The CB emitter current reaches zero between points 3 and 4, while the CE collector current
  never falls below 1.3 mA over the whole sweep.
- At ss_hot the ratio is lower (1.71) but falls in the same way. The load at the collectors is far
  more capacitive there (118 - j62 ohm against 153 - j18 ohm at tt), and the output network alone
  presents 148 + j28 ohm against 118 + j68 ohm.
- Most of the coil's current at tt flows in the x1 network (0.86 of 1.22 mA at small signal), and
  the CE supplies only 0.50 mA of it. The network's 2f0 current is 0.8 mA a side at tt point 3.

The tt figures agree with an earlier reading of the landed design's waveforms within 0.01 mA and
0.01 in the ratio, taken at point 3. Point 3 is the first point compressed by more than 1 dB, and the
record names point 2 as nearest because P1dB (-14.02 dBm in) lies 0.69 dB above point 2 and 0.81 dB
below point 3.

## Changing the x1 network

The testbench names the x1 network's saves and its current a side in one block, `X1 NETWORK`. A new
network changes only that block. `x1_network_saves` lists its vectors, and `x1_network_a_current`
and `x1_network_b_current` give the current from each x1 into the network as an expression of them.
For an inductance across x1a and x1b with a damping network at its centre tap, each half's branch
current gives the two sides, and the centre tap's current is their sum. The post script and the
record's format stay as they are.

The coil, device and port names are those of the present passives. A change of coil or bus names
in `design/passives.sp` must be carried into the testbench's saves and sums.
