alyribbonamp small-signal S-parameters
.include design/passives.sp
.include design/alyribbonamp.sp
.include benches/harness.inc

* PORTS
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

xdut rfin rfout vccpa vcc vdd 0 d4 d3 d2 d1 d0 iref cmp alyribbonamp

.control
.include benches/trim_search.inc
sp lin 119 1e9 60e9
wrdata sp.txt S_1_1 S_1_2 S_2_1 S_2_2

* ngspice 45 can crash while it frees a mismatch netlist after the run, so leave first.
quit
.endc
.end
