# sar_trim: the SAR logic of the bias trim

`rtl/sar_trim.sv` trims the bias DAC against the isense comparator, MSB first, as the nutmeg search
in `benches/trim_search.inc` does. A bit is kept when cmp is 1, because cmp is 1 while the replica
current is below the reference and more code is needed. The logic runs on vdd from the 10 MHz clock.

| port | direction | meaning |
|---|---|---|
| clk | in | 10 MHz clock |
| rst_n | in | asynchronous reset, active low |
| start | in | a rising edge, sampled by clk, starts a search |
| cmp | in | isense comparator, asynchronous to clk |
| code[4:0] | out | DAC bits d4..d0, 16 after reset |
| done | out | high from the end of a search to the next start |

## One bit
The code changes at a clock edge. cmp then passes two flip-flops (cmp_meta, cmp_sync), and the bit
is decided on the edge after cmp_sync took its value:

| edge after the code change | what happens |
|---|---|
| SETTLE_CYCLES | cmp_meta samples cmp |
| SETTLE_CYCLES + 1 | cmp_sync takes that sample |
| SETTLE_CYCLES + 2 | the bit is kept or dropped, and the next bit is tried |

So the value that decides a bit was sampled SETTLE_CYCLES periods after the code changed, and each
bit takes SETTLE_CYCLES + 2 periods. With the default of 4 (400 ns of analog settling) a search
takes 30 periods from the edge that took start to the edge that raises done, 3.0 us at 10 MHz. The
comparator's transient bench is to set the final value. Above 4 the search no longer fits the
testbench's budget of 32 periods, and the budget must be raised with it.

cmp is read as 1 only when it is exactly 1. An x or z from a cosimulation drops the bit, so it can
never raise the code. This guard exists in the RTL alone: in gates an unknown stays unknown.

## Start and reset
- A search starts on a rising edge of start. start held high makes one search, and the code and
  done then hold until start falls and rises again.
- A rising start while busy restarts the search from code 16. done stays low until the new search ends.
- rst_n sets code to 16 and done to 0 at once, in the middle of a search too. It is released
  through two flip-flops, so the logic leaves reset on the second clock edge after rst_n rises and
  samples start first on the third. A start pulse sampled on the first or second edge is lost, and
  one sampled on the third starts a search. A start held high across the release starts one
  search, on the third edge.

## Testbench
`tb/sar_trim_tb.sv` drives the RTL with `tb/trim_model.sv`, a DAC of 0.700 mA plus 11 uA a code and
a comparator that reads x for 390 ns after every code or Iref change. `benches/logic.sh` (the logic
bench) compiles both in Icarus and prints the count of failed checks. Every search is held to the
exact cycle count and to the budget of 32. The checks are:

- Iref half an LSB above each of the 32 codes, against a reference search that scans every code
- Iref 1 nA above and 1 nA below the current of each code
- the rails: Iref below code 0, zero, above code 31 and the largest integer
- reset in the middle of a search and after one, with no search until the next start
- reset released 1 ps, 1 ns, 25 ns, 50 ns, 75 ns, 99 ns and 99.999 ns after a rising edge, so 1 ps
  from an edge on either side. At each phase a start pulse sampled on the first or second edge
  after the release must leave code 16 and done low for 32 edges, and a pulse on the third edge, a
  start raised in reset and held, and a start raised before the second edge and held must each
  raise done exactly 30 edges after the third edge with the right code
- start while busy, also on the edge of the last decision, and start held high
- cmp valid only from 10 ps before to 10 ps after the deciding edge (every third code and 31),
  then settling 10 ps after that edge, which must give code 0
- cmp floating (z), which must give code 0
- 4000 periods of random legal inputs (fixed seed), reset pulses among them
- at every clock edge from the first reset on, code and done must be neither x nor z
- a finished result holds until a start edge or a reset

rst_n is never released exactly at a clock edge, because in a zero-delay simulation the order of
the two events is a race of the simulator. In silicon that case is the metastability that the
second flop is there for, and this simulation cannot show it. What the release checks do catch is
the edge on which the logic leaves reset.

## Planted faults and mutations
Two planted faults are run against the logic bench by CI, each as a patch applied to a copy:

- `tests/faults/sar_kept_bit_inverted.patch`, the kept bit inverted
- `tests/faults/sar_reset_one_flop.patch`, the reset synchroniser cut to one flop. With it applied
  to a copy, `signoff sim signoff/alyribbonamp.toml logic` reported 218 of 15771 checks failed, at
  every release phase, while the unpatched bench passed all 15766.

The mutations below were applied by hand to copies of the RTL and run through `benches/logic.sh`
with the present testbench. They are not part of CI.

| mutation | failures |
|---|---|
| kept bit inverted | 141 |
| next bit two places down | 78 |
| window one period short | 272 |
| window one period long | 267 |
| code without a reset value | 489 |
| done without a reset value | 504 |
| one cmp synchroniser flop | 12 |
| start ignored while busy | 3 |
| start taken as a level | 29 |
| search ending a bit early | 211 |
| wrong mid code (8) | 526 |
| search on the falling edge | 349 |
| reset_n taken from the first synchroniser flop | 218 |
| reset synchroniser of three flops | 27 |

The last two, and the planted one-flop fault, gave 0 failures with the testbench as it was before
the release checks were added.

## Flow
`flow/run.sh` (the flow bench) runs the stock OpenROAD flow scripts on the RTL for the ihp-sg13g2
platform in a work folder of its own, with both of the platform's corners (1.08 V 125 C and
1.32 V -40 C) in the repair. The timing afterwards loads one corner at a time, as sign-off does,
with the 5% derate of `flow/constraint.sdc` and the extracted SPEF. The kit's KLayout deck (main and
extra rules, no density) checks the final GDS. cmp and rst_n are false paths, since both end on
synchronisers. The reset tree from the reset synchroniser is timed by recovery and removal checks.

Figures from `make flow` (`signoff sim signoff/alyribbonamp.toml flow`, NUM_CORES=2), which took
2 min 28 s:

| figure | value |
|---|---|
| worst setup slack | 78.61 ns (slow) |
| worst hold slack | 0.136 ns (fast) |
| routing violations | 0 |
| KLayout DRC markers | 0 |
| standard cells, fill excluded | 95 |
| their area | 1608 um2 |

The setup slack is large because 20 ns of input and output delay leaves 80 ns of the 100 ns period
to a few gates.

The routed netlist (`6_final.v`) was also run once with this testbench in Icarus, on the kit's cell
models with their timing checks removed (zero delay). With a model that drives 0 instead of x
while it settles, and without the floating-cmp case, all 12319 checks passed. With the bench as it
was then, 248 of 12385 failed, because the gates carry an x or z on cmp into the code, as expected from
the RTL-only guard above. That run is not part of a bench.

## Failures met
- The flow first added 65 hold buffers (943 um2). The SDC's clock uncertainty of 0.5 ns held
  for hold as well, so every short path between two flops missed by 0.3 ns. The uncertainty is now
  0.5 ns for setup and 0.05 ns for hold, because the derate already covers variation. 95 cells
  remain.
- This Icarus (13.0) now and then read `$isunknown({code, done})` as 1 with both known, and the
  unknown-output check failed thousands of times. The check uses the XOR reduction instead.
- The first held-result check compared with copies registered at the clock edge, which are one
  edge old, so a search started by start reported a moved result. The check now takes its copy in
  the same process just before the edge.
