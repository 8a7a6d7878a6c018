alyribbonamp common-mode impedances inside the core
.include design/passives.sp
.include design/alyribbonamp.sp
.include benches/harness.inc

* PORTS
* Terminated as in the common-mode bench. A 0 V source between each input port and the core reads
* the current that the port takes.
rport1 t1 0 50
rport2 t2 0 50
rport3 t3 0 50
rport4 t4 0 50
cblk1 t1 p1 10n
cblk2 t2 p2 10n
cblk3 t3 outp 10n
cblk4 t4 outn 10n
vmeter1 p1 inp 0
vmeter2 p2 inn 0
lfeed1 p1 0 1u
lfeed3 p2 0 1u
lfeed2 outp vccpa 1u
lfeed4 outn vccpa 1u

* The core sits one level down, as in the common-mode bench, so that the trim search finds its probe.
.subckt bench_core inp inn outp outn vcc vdd gnd d4 d3 d2 d1 d0 iref cmp
xcore inp inn outp outn vcc vdd gnd d4 d3 d2 d1 d0 iref cmp alyribbonamp_core
.ends bench_core
xdut inp inn outp outn vcc vdd 0 d4 d3 d2 d1 d0 iref cmp bench_core

* TEST CURRENTS
* A pair at each site, switched on one pair at a time with 1 A each, in phase (common mode)
iporta 0 inp dc 0 ac 0
iportb 0 inn dc 0 ac 0
ibasea 0 xdut.xcore.inp_stage dc 0 ac 0
ibaseb 0 xdut.xcore.inn_stage dc 0 ac 0
ix1a 0 xdut.xcore.x1a dc 0 ac 0
ix1b 0 xdut.xcore.x1b dc 0 ac 0
ix2a 0 xdut.xcore.x2a dc 0 ac 0
ix2b 0 xdut.xcore.x2b dc 0 ac 0
ib2a 0 xdut.xcore.xstage.b2a dc 0 ac 0
ib2b 0 xdut.xcore.xstage.b2b dc 0 ac 0

.control
.include benches/trim_search.inc

* SITES
* Each file holds both sides' voltages and the current that leaves each node through the branch
* named below, away from the devices: the bench's port, the input bus, the x1 and x2 buses, and the
* CB decoupling return. ngspice counts a branch current from its first node to its second.

* Core inputs, against the bench's port
alter @iporta[acmag] = 1
alter @iportb[acmag] = 1
ac lin 21 40e9 60e9
let outward_a = -1*vmeter1#branch
let outward_b = -1*vmeter2#branch
wrdata cm_loop_port.txt v(inp) v(inn) outward_a outward_b
alter @iporta[acmag] = 0
alter @iportb[acmag] = 0

* CE bases at the stage's input, against the input bus
alter @ibasea[acmag] = 1
alter @ibaseb[acmag] = 1
ac lin 21 40e9 60e9
let outward_a = -1*l.xdut.xcore.xbuses.linp#branch
let outward_b = -1*l.xdut.xcore.xbuses.linn#branch
wrdata cm_loop_base.txt v(xdut.xcore.inp_stage) v(xdut.xcore.inn_stage) outward_a outward_b
alter @ibasea[acmag] = 0
alter @ibaseb[acmag] = 0

* CE collectors, against the x1 bus
alter @ix1a[acmag] = 1
alter @ix1b[acmag] = 1
ac lin 21 40e9 60e9
let outward_a = l.xdut.xcore.xbuses.lx1a#branch
let outward_b = l.xdut.xcore.xbuses.lx1b#branch
wrdata cm_loop_x1.txt v(xdut.xcore.x1a) v(xdut.xcore.x1b) outward_a outward_b
alter @ix1a[acmag] = 0
alter @ix1b[acmag] = 0

* CB emitters, against the x2 bus
alter @ix2a[acmag] = 1
alter @ix2b[acmag] = 1
ac lin 21 40e9 60e9
let outward_a = l.xdut.xcore.xbuses.lx2a#branch
let outward_b = l.xdut.xcore.xbuses.lx2b#branch
wrdata cm_loop_x2.txt v(xdut.xcore.x2a) v(xdut.xcore.x2b) outward_a outward_b
alter @ix2a[acmag] = 0
alter @ix2b[acmag] = 0

* CB bases, against their decoupling and its return
alter @ib2a[acmag] = 1
alter @ib2b[acmag] = 1
ac lin 21 40e9 60e9
let outward_a = l.xdut.xcore.lgcba#branch
let outward_b = l.xdut.xcore.lgcbb#branch
wrdata cm_loop_b2.txt v(xdut.xcore.xstage.b2a) v(xdut.xcore.xstage.b2b) outward_a outward_b

* ngspice 45 can crash while it frees a mismatch netlist after the run, so leave first.
quit
.endc
.end
