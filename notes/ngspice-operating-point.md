# ngspice: an operating point lost in the trim search

In the project's CI run of the commit before the damping retune, the common-mode bench gave no
figure at ff_hot. Run again by hand (`signoff sim signoff/alyribbonamp.toml cm --corner ff_hot`),
the seventh operating point of the trim search (the decision on the least bit) failed dynamic gmin
stepping, true gmin stepping, source stepping and the transient operating point, with the npn
model's temperature limiting function given NaN. Every later analysis of the run failed after it,
because each starts from the last solution, and the run took more than ten minutes.

Three copies of the same deck were run with one option added each: `itl1=400`, `gminsteps=100
srcsteps=100`, and `rshunt=1e12`. The run with `rshunt=1e12` converged at every operating point with
no stepping failure and found code 14, as the trim bench does at ff_hot. With `itl1=400` the run
still met a stepping failure and was stopped after 15 minutes. With more gmin and source steps it
ended, but 18 steppings failed on the way and the search ended at code 0, a wrong result.

`benches/harness.inc` now sets `rshunt=1e12` for every bench that includes it: a 1 Tohm resistor from
every node to ground, 1 pA at 1 V, far below any current that a figure of the project reads.
