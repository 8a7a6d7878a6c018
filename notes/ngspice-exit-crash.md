# ngspice crash at exit

With the kit's mismatch libraries, ngspice 45 sometimes crashed with a segmentation fault after the
last line of the control block had run. The figures were all printed, but signoff voids a run whose
ngspice exits with a signal, so 6 to 13 of the 20 seeds of the trim bench gave no value.

A copy of one failing run, started by hand, crashed the same way, and the same deck with `quit` as
the last control line exited with status 0. Every bench now ends its control block with `quit`, so
ngspice leaves before it frees the netlist.
