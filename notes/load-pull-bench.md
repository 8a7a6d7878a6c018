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
