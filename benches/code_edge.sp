alyribbonamp reference current at the edge below a code
.include design/passives.sp
.include design/alyribbonamp.sp
.include benches/harness.inc

* RF PORTS TERMINATED
rsrc rfin 0 50
rload rfout 0 50

xdut rfin rfout vccpa vcc vdd 0 d4 d3 d2 d1 d0 iref cmp alyribbonamp

* EDGE
* The search ends at edge_code or above when Iref exceeds the balance current at edge_code (cmp = 1
* there), and below it otherwise. The balance is the Iref that brings Rs' to the sense node's
* voltage. The source only carries the parameter into the control section.
.param edge_code=24
vedge edge_code 0 dc {edge_code}
redge edge_code 0 1meg

.control
op
let vhigh = v(vdd)
let rref = (v(vcc) - v(iref))/0.875m
let code = v(edge_code)
set vhigh = "$&vhigh"
set rref = "$&rref"
set code = "$&code"
setplot const
let edge_code = $code
let lower_code = edge_code - 1
echo "edge_code = $&edge_code"

* BALANCE AT THE CODE BELOW AND AT THE EDGE CODE
* Currents in uA, since $& keeps six digits
foreach step 0 1
  setplot const
  let bits_code = lower_code + $step
  let bits_high = $vhigh
  .include benches/code_bits.inc
  op
  let ibal = 1e6*(v(vcc) - v(xdut.xcore.xsense.sense))/$rref
  set ibal_{$step} = "$&ibal"
end

setplot const
let edge_ma = 1e-3*$ibal_1
let lsb_ma = 1e-3*($ibal_1 - $ibal_0)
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
