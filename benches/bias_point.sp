alyribbonamp operating point after trim
.include design/passives.sp
.include design/alyribbonamp.sp
.include benches/harness.inc

* RF PORTS TERMINATED
rsrc rfin 0 50
rload rfout 0 50

xdut rfin rfout vccpa vcc vdd 0 d4 d3 d2 d1 d0 iref cmp alyribbonamp

.control
.include benches/trim_search.inc
op
let x2 = v(xdut.xcore.x2a)
let x1 = v(xdut.xcore.x1a)
let vcb = v(xdut.xcore.vcb)
let vbce = v(xdut.xcore.vbce)
let vbc_q1 = v(xdut.xcore.xstage.b1a01) - v(xdut.xcore.x1a)
let vce_q1 = v(xdut.xcore.x1a)
echo "x2_v = $&x2"
echo "x1_v = $&x1"
echo "vcb_v = $&vcb"
echo "vbce_v = $&vbce"
echo "vbc_q1_v = $&vbc_q1"
echo "vce_q1_v = $&vce_q1"

* ngspice 45 can crash while it frees a mismatch netlist after the run, so leave first.
quit
.endc
.end
