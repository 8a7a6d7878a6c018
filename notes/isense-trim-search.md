# isense: trim search precision

The search carries the probe voltage from one operating point to the next in a control variable.
`$&vector` keeps only six significant digits, so a probe near 1 V came back 3.7 uV off and the redraw
check failed at tt without any mismatch. The probe is now split into a coarse part (0.1 mV steps) and
a remainder, each well inside six digits, and put together again in the `const` plot. The
difference between the two mid-code operating points is below 1e-4 uV.

Vectors made with `let` belong to the current plot, and every `op` makes a new plot, so values kept
for later (supply, code, probe) are written into the `const` plot, which every plot can read.

The search compares the plot name before and after each `op` (`strcmp`) and prints an error line
when no new plot appeared, which is what a failed `op` leaves. That path has not yet been exercised
with a circuit that fails to converge, and an `op` that ngspice completes by its transient fallback
still makes a plot. A decision with cmp between 10% and 90% of vdd prints a note line for that reason.
