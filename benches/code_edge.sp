alyribbonamp reference current at the edge between codes 15 and 16
.include design/passives.sp
.include design/alyribbonamp.sp
.include benches/harness.inc

* RF PORTS TERMINATED
rsrc rfin 0 50
rload rfout 0 50

xdut rfin rfout vccpa vcc vdd 0 d4 d3 d2 d1 d0 iref cmp alyribbonamp

.control
* The search ends at 16 or above when Iref exceeds the balance current at code 16 (cmp = 1 there),
* and at 15 or below otherwise. The balance is Iref that brings Rs' to the sense node's voltage.
op
let vhigh = v(vdd)
let rref = (v(vcc) - v(iref))/0.875m
set vhigh = "$&vhigh"
set rref = "$&rref"

* CODE 15
alter vd3 dc = $vhigh
alter vd2 dc = $vhigh
alter vd1 dc = $vhigh
alter vd0 dc = $vhigh
op
let ibal = 1e6*(v(vcc) - v(xdut.xcore.xsense.sense))/$rref
set ibal15 = "$&ibal"

* CODE 16
alter vd4 dc = $vhigh
alter vd3 dc = 0
alter vd2 dc = 0
alter vd1 dc = 0
alter vd0 dc = 0
op
let ibal = 1e6*(v(vcc) - v(xdut.xcore.xsense.sense))/$rref
set ibal16 = "$&ibal"

* Currents in uA here, since $& keeps six digits
setplot const
let edge_ma = 1e-3*$ibal16
let lsb_ma = 1e-3*($ibal16 - $ibal15)
let above_ma = edge_ma + lsb_ma/16
let below_ma = edge_ma - lsb_ma/16
echo "edge_ma = $&edge_ma"
echo "lsb_ma = $&lsb_ma"
echo "iref_above_ma = $&above_ma"
echo "iref_below_ma = $&below_ma"

* ngspice 45 can crash while it frees a mismatch netlist after the run, so leave first.
quit
.endc
.end
