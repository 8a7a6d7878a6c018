alyribbonamp four-port between the baluns
.include design/passives.sp
.include design/alyribbonamp.sp
.include benches/harness.inc

* PORTS
* Ports 1 and 2 are the input pair and 3 and 4 the output pair, as the mixed-mode transform takes them.
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
vport2 p2 0 dc 0 ac 0 portnum 2 z0 50
vport3 p3 0 dc 0 ac 0 portnum 3 z0 50
vport4 p4 0 dc 0 ac 0 portnum 4 z0 50

* DC FEEDS
* The input centre tap is at ground and the output centre tap at the stage supply, as the baluns give them.
cblk1 p1 inp 10n
cblk2 p2 inn 10n
cblk3 p3 outp 10n
cblk4 p4 outn 10n
lfeed1 inp 0 1u
lfeed3 inn 0 1u
lfeed2 outp vccpa 1u
lfeed4 outn vccpa 1u

* The core sits one level down, as in the whole amplifier, so that the trim search finds its probe.
.subckt bench_core inp inn outp outn vcc vdd gnd d4 d3 d2 d1 d0 iref cmp
xcore inp inn outp outn vcc vdd gnd d4 d3 d2 d1 d0 iref cmp alyribbonamp_core
.ends bench_core
xdut inp inn outp outn vcc vdd 0 d4 d3 d2 d1 d0 iref cmp bench_core

.control
.include benches/trim_search.inc
sp lin 119 1e9 60e9
wrdata cm.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4

* ngspice 45 can crash while it frees a mismatch netlist after the run, so leave first.
quit
.endc
.end
