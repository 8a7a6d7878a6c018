# rc_stage: stage currents under drive

The interstage sets how the CE current reaches the CB devices. With the 200 fF x1 damping
capacitors near series resonance with the coil-and-CB path, the CB carries more fundamental current
than the CE and cuts off first. To follow this while the interstage changes, we keep a record of the
currents at every drive point, made on the landed design now and again on the final one.

`make records/stage_currents.txt` runs the testbench `benches/stage_currents.sp` at the five corners
with rc_stage extracted. The testbench is a copy of the drive testbench with the same trim and sweep
plan, so its output powers and OP1dB equal those of the drive testbench. It also saves each side's
device, coil, x1-network and output-port currents, the CE bases, vbce and the currents around the
damping networks, and `alyribbonamp.currents` prints three tables a corner.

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
- The CE base voltage of a side is the mean of its 16 base nodes (between each ballast and its
  device), and its DC value is the mean over the measured cycles. vbce is the ballasts' common end.
  The ballast drop is vbce less the base DC, so it is positive while the bases draw current.
- The CE's largest Vbc is the highest of the side's 16 bases less x1, at its largest over the
  measured cycles. A positive value is a forward base-collector junction.
- The 2f0 currents into damping_in and damping_out are taken at the networks' ports, as described
  below, and into the x1 network at x1 as before.

The sides are summed in ngspice before the record is written, so the record holds 31 vectors
(about 170 to 190 MB a corner in the run folder) rather than the 129 that ngspice saves.

| vector | positive |
|---|---|
| ce, cb | into the collectors (`[ic]`) |
| cbe | out of the CB emitters (`-[ie]`) |
| coil | through the coil from x2 to x1 |
| x1net | from x1 into the x1 network |
| load | from the stage's output port into the output network (the bus inductor's current) |
| ce_base, ce_base_top | mean and highest of the side's CE base voltages |
| damping_in, damping_out | from the network's port into the network |
| vbce | voltage, one for both sides |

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

## Results at the start

`records/stage_currents.txt` was made on main at 600fbe2 with this testbench (commit d7d897b), by
`make records/stage_currents.txt JOBS="-j 4"`. ss_hot ran past the bench's 30-minute time-out there
and printed nothing, so it was run again alone with the time-out at 60 minutes (`signoff sim
benches/records.toml stage_currents --corner ss_hot --out build/stage_currents_ss_hot -j 1`), and
its output follows the make target's in the record. The figures repeat those of the earlier
two-corner record at tt and ss_hot. "P1dB" is the drive point nearest P1dB in input power, and the
voltages are side a's (side b agrees within a few uV).

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| OP1dB | 6.34 dBm | 5.15 dBm | 5.87 dBm | 6.07 dBm | 6.35 dBm |
| P1dB point | 4 | 3 | 4 | 4 | 4 |
| stage DC rise to P1dB | +14.7% | +4.7% | +8.7% | +33.4% | +30.5% |
| CE base DC, small signal / P1dB | 0.840 / 0.837 V | 0.802 / 0.798 V | 0.889 / 0.886 V | 0.869 / 0.867 V | 0.779 / 0.774 V |
| vbce | 0.856 V | 0.845 V | 0.908 V | 0.874 V | 0.790 V |
| ballast drop, small signal / P1dB | 15.4 / 19.0 mV | 42.5 / 46.5 mV | 19.3 / 22.1 mV | 4.8 / 7.2 mV | 10.7 / 15.9 mV |
| CE's largest Vbc, small signal | 0.113 V | 0.143 V | 0.183 V | 0.094 V | 0.042 V |
| CE's largest Vbc at OP1dB | 0.313 V | 0.321 V | 0.367 V | 0.311 V | 0.287 V |
| 2f0 into x1 net / damping_in / damping_out at P1dB | 1.08 / 0.09 / 0.70 mA | 0.78 / 0.07 / 0.41 mA | 0.94 / 0.07 / 0.52 mA | 1.48 / 0.13 / 1.06 mA | 1.58 / 0.18 / 1.23 mA |
| p_50/p_col | 0.741 | 0.744 | 0.744 | 0.736 | 0.736 |
| z_col at P1dB | 161.0 + j53.8 ohm | 171.4 - j21.2 ohm | 172.4 - j19.1 ohm | 114.3 + j89.4 ohm | 115.1 + j89.0 ohm |

- vbce holds within 1 mV over the sweep at every corner, while the CE bases fall by 2 to 5 mV by P1dB
  and by 5 to 12 mV at the top point. The ballast drop therefore rises with drive, as the rectified
  base current flows through the ballasts (tt 15.4 to 23.3 mV over the sweep, ss_hot 42.5 to 54.5 mV).
- ss_hot's ballasts drop about three times tt's at the same 14 mA, so its DC degeneration under
  drive is the largest of the corners, and its stage current rises least (4.7%).
- The CE's base-collector junction is forward by 0.29 to 0.37 V at OP1dB at every corner, the most
  at ss_cold, which already sits 0.18 V forward at its small-signal peak.
- damping_out takes half to four fifths of the x1 network's 2f0 current at P1dB, and damping_in
  about a tenth of it.
- The output network passes 0.736 to 0.744 of the port's power to 50 ohm, flat with drive.

## Changing the x1 network

The testbench names the x1 network's saves and its current a side in one block, `X1 NETWORK`. A new
network changes only that block. `x1_network_saves` lists its vectors, and `x1_network_a_current`
and `x1_network_b_current` give the current from each x1 into the network as an expression of them.
For an inductance across x1a and x1b with a damping network at its centre tap, each half's branch
current gives the two sides, and the centre tap's current is their sum. The post script and the
record's format stay as they are.

The coil, device and port names are those of the present passives. A change of coil or bus names
in `design/passives.sp` must be carried into the testbench's saves and sums.

## The damping networks

The testbench names no part of damping_in or damping_out, so either can change without a change
here. The block `DAMPING NETWORKS` takes each network's current at its port by KCL on the port's
net, from the inductors and the capacitor around it:

| network | side a | side b |
|---|---|---|
| damping_in | - ls1 - linp | ls2 - linn |
| damping_out | loutp - lo1 - xco | loutn + lo2 + xco |

linp, linn, loutp and loutn are the stage's buses, ls1 and ls2 the input balun's secondary, lo1 and
lo2 the output balun's primary halves and xco its trim capacitor (current from outp to outn). A new
element on one of these nets, or a new name for one of these parts, is carried into that block.
Both networks carry no DC, so a branch missed or taken with the wrong sign shows as 7 to 14 mA of
DC. A shortened copy of the testbench (two drive points, 0.3 ns of settling, at tt, on the commit
that added the block) gave under 2 uA of DC in all four, against 7.1 mA in the bus.
