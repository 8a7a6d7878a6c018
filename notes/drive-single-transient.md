# Drive sweep in one transient

The first drive deck ran eight transients in a loop and changed the tone with `alter @vrf[sin]`
between them. On the whole amplifier the second transient stopped at its first time point
('Timestep too small; initial timepoint') and, with `destroy all` between points, ngspice aborted
with a heap corruption. alterparam with reset would work, but a reset rebuilds the netlist and drops
the trim code that the search set with alter.

The deck now runs one transient. A PWL envelope, set once with `alter @venvelope[pwl]`, steps the
amplitude of a behavioural sine source through the eight points, 8 ns of settling and 30 measured
cycles each, with a 50 ps ramp between them. The post script cuts each point's cycles from the one
record. A point also starts from the bias of the last one, which shortens the settling, and the post
script prints the stage current's drift over the measured cycles so that short settling shows.
