# Load-pull bench and balun couplings: failures on the way

The load-pull bench (`benches/load_pull.sp`, `make records/load_pull.txt`) replaces the output balun
with an ideal resistor and inductor across the core's output ports. Four versions failed before it
ran, and one balun retune failed in the drive bench.

- A series R + jX load with a lossless tank on each collector feed left the common mode unloaded at
  28 GHz. The first AC gain estimate then placed the sweep 12 dB too high. The feed is now a
  centre-tapped pair coupled at 0.9975, so that the common mode sees about 50 pH to the supply as
  through the balun.
- A capacitor across the ports that tuned out the feed's 80 nH stopped the trim search's operating
  point in gmin and source stepping. It was left out; the 80 nH is j14 kohm across the load.
- A sub-femtohenry inductor standing for X = 0 stopped the transient within its first picoseconds.
- A series R + jX over R 100 to 300 ohm and X -30 to +90 ohm never tuned out the ports' capacitance
  (damping_out's 100 fF a side among it), so every load gave 6 to 11 dB of gain and compressed
  early. The load is now a parallel R and L, and the deck prints the impedance that the ports see
  (port_r_ohm, port_x_ohm) through the output bus.
- The parallel inductor closed a loop of inductors with the feed, which stopped the operating point.
  A 20 pF capacitor in series with it (-j0.28 ohm) opens the loop at DC.

In the output balun's retune, couplings of k 0.85 and 0.9 from the secondary to each primary half
with k3 0.4 or 0.6 between the halves gave sensible AC figures, but every drive transient stopped
with a time step too small. Three coils coupled at k1, k2 and k3 are physical only while the
coupling matrix stays positive definite, which for k1 = k2 = k needs k3 of at least 2 k^2 - 1. The
design's balun (k 0.85, k3 0.6) keeps that margin.

## Corners, load grid and figures

`make records/load_pull.txt` runs the bench at the five corners and at the fast, 85 C, vcc 1.9 V,
vdd 1.08 V crossing (ff_hot_low). The load grid is every pair of the make variables below, and the
corners can be narrowed the same way.

| variable | default | meaning |
|---|---|---|
| LOAD_PULL_R | 250,400 | resistance across the core's output ports, ohm |
| LOAD_PULL_L | 2.8e-10,3.2e-10 | inductance in parallel with it, H |
| LOAD_PULL_CORNERS | the five corners and ff_hot_low | corners and crossings |

Each run prints, from the AC run at the trimmed bias and the drive sweep:

| figure | meaning |
|---|---|
| port_r_ohm, port_x_ohm | differential impedance at the core's output ports, where the balun lands, damping_out included |
| stage_r_ohm, stage_x_ohm | the same through the 16 pH output buses, at the stage's own ports |
| op1db_dbm | output P1dB into the ideal load |
| pae_peak_pct | peak PAE on the collector supply |
| ampm_deg | AM-PM up to OP1dB - 3 dB |
| upper_vce_at_op1db_v | least CB Vce, interpolated at OP1dB |
| vce_peak_v | lower (CE) Vce peak over the whole record |

The bench prints the load at both places. At the core's ports it is what the output balun must
present with damping_out across it, and it compares with the earlier record. At the stage's own
ports it includes the 16 pH output bus on each side and reads about j5.6 ohm higher. At ss_hot with
400 ohm and 280 pH the stage's ports read 60.0 + j140.5 ohm, against 60.0 + j134.9 ohm at the core's
ports in the earlier record (the AC run of `signoff sim benches/records.toml load_pull --corner
ss_hot --at r_load=400 --at l_load=2.8e-10 --out build/load_pull_ss_hot -j 1` on commit bd38bc0).
The bench names the buses and its own load, and none of damping_out's parts, so it follows any
change inside the core.

## The crossing run that printed nothing

The run at ff_hot_low with 400 ohm and 280 pH (the earlier record) stopped with 'timestep too
small' at 7.25714e-08 s on a CB device of side b. That time is the transient's stop time to the six
digits printed, so the run failed within its last time step, at the end of the last drive point
(3 dB above the estimated input P1dB). The other eleven runs of that record, three of them at
ff_hot_low, ended on the same stop, so the stop alone is not the cause. The run was not
repeated, and the cause is not known.
