alyribbonamp common-mode impedances at the output side of the core
.include design/passives.sp
.include design/alyribbonamp.sp
.include benches/harness.inc

* PORTS
* Terminated as in the common-mode bench. A 0 V source between each output port and the core reads
* the current that the port takes.
rport1 t1 0 50
rport2 t2 0 50
rport3 t3 0 50
rport4 t4 0 50
cblk1 t1 inp 10n
cblk2 t2 inn 10n
cblk3 t3 p3 10n
cblk4 t4 p4 10n
vmeter3 p3 outp 0
vmeter4 p4 outn 0
lfeed1 inp 0 1u
lfeed3 inn 0 1u
lfeed2 p3 vccpa 1u
lfeed4 p4 vccpa 1u

* The core sits one level down, as in the common-mode bench, so that the trim search finds its probe.
.subckt bench_core inp inn outp outn vcc vdd gnd d4 d3 d2 d1 d0 iref cmp
xcore inp inn outp outn vcc vdd gnd d4 d3 d2 d1 d0 iref cmp alyribbonamp_core
.ends bench_core
xdut inp inn outp outn vcc vdd 0 d4 d3 d2 d1 d0 iref cmp bench_core

* TEST CURRENTS
* A pair at each site, switched on one pair at a time with 1 A each, in phase (common mode)
iporta 0 outp dc 0 ac 0
iportb 0 outn dc 0 ac 0
icola 0 xdut.xcore.outp_stage dc 0 ac 0
icolb 0 xdut.xcore.outn_stage dc 0 ac 0
ix2a 0 xdut.xcore.x2a dc 0 ac 0
ix2b 0 xdut.xcore.x2b dc 0 ac 0
ib2a 0 xdut.xcore.xstage.b2a dc 0 ac 0
ib2b 0 xdut.xcore.xstage.b2b dc 0 ac 0

.control
.include benches/trim_search.inc

* SITES
* Each file holds both sides' voltages and the current that leaves each node through the branch
* named below, away from the devices: the bench's port, the output bus, the x2 bus and the CB
* decoupling return. ngspice counts a branch current from its first node to its second.

* Core outputs, against the bench's port
alter @iporta[acmag] = 1
alter @iportb[acmag] = 1
ac lin 51 10e9 35e9
let outward_a = -1*vmeter3#branch
let outward_b = -1*vmeter4#branch
wrdata cm_loop_out_port.txt v(outp) v(outn) outward_a outward_b
alter @iporta[acmag] = 0
alter @iportb[acmag] = 0

* CB collectors, against the output bus, damping_out and the port
alter @icola[acmag] = 1
alter @icolb[acmag] = 1
ac lin 51 10e9 35e9
let outward_a = l.xdut.xcore.xbuses.loutp#branch
let outward_b = l.xdut.xcore.xbuses.loutn#branch
wrdata cm_loop_out_collector.txt v(xdut.xcore.outp_stage) v(xdut.xcore.outn_stage) outward_a outward_b
alter @icola[acmag] = 0
alter @icolb[acmag] = 0

* CB emitters, against the x2 bus
alter @ix2a[acmag] = 1
alter @ix2b[acmag] = 1
ac lin 51 10e9 35e9
let outward_a = l.xdut.xcore.xbuses.lx2a#branch
let outward_b = l.xdut.xcore.xbuses.lx2b#branch
wrdata cm_loop_out_x2.txt v(xdut.xcore.x2a) v(xdut.xcore.x2b) outward_a outward_b
alter @ix2a[acmag] = 0
alter @ix2b[acmag] = 0

* CB bases, against their decoupling and its return
alter @ib2a[acmag] = 1
alter @ib2b[acmag] = 1
ac lin 51 10e9 35e9
let outward_a = l.xdut.xcore.lgcba#branch
let outward_b = l.xdut.xcore.lgcbb#branch
wrdata cm_loop_out_b2.txt v(xdut.xcore.xstage.b2a) v(xdut.xcore.xstage.b2b) outward_a outward_b

* ngspice 45 can crash while it frees a mismatch netlist after the run, so leave first.
quit
.endc
.end
