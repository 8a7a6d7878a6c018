# ngspice crash at exit

With the kit's mismatch libraries, ngspice 45 sometimes crashed with a segmentation fault after the
last line of the control block had run. The figures were all printed, but signoff voids a run whose
ngspice exits with a signal, so 6 to 13 of the 20 seeds of the trim bench gave no value.

A copy of one failing run, started by hand, crashed the same way, and the same deck with `quit` as
the last control line exited with status 0. Every bench now ends its control block with `quit`, so
ngspice leaves before it frees the netlist.

## A heap fault in the middle of a run
Later, ngspice 45 also stopped in the middle of a trim run, with no error line in the log (the shell
saw `malloc_consolidate(): unaligned fastbin chunk detected` once). Both times it was at the first
operating point after a transient. The same run, started again, passed, so the fault does not follow
the netlist alone. The trim bench now reads the untrimmed current from the search's operating point
at mid code and runs its only transient last, so no operating point follows a transient.
