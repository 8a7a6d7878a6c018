comparator trip point against the OTA balance, bias DAC at code 16
.include design/passives.sp
.include design/alyribbonamp.sp
.include benches/harness.inc

* RF PORTS TERMINATED
rsrc rfin 0 50
rload rfout 0 50

xdut rfin rfout vccpa vcc vdd 0 d4 d3 d2 d1 d0 iref cmp alyribbonamp

.control
* CODE 16 AND BALANCE ESTIMATE
op
let vhigh = v(vdd)
alter vd4 dc = $&vhigh
op
let vhalf = v(vdd)/2
let lsb = 0.028*0.875m
let rref = (v(vcc) - v(iref))/0.875m
let ibal0 = (v(vcc) - v(xdut.xcore.xsense.sense))/rref
let istart = ibal0 - 3*lsb
let istop = ibal0 + 3*lsb
let istep = lsb/200
set vh = "$&vhalf"
set lsbv = "$&lsb"
let tail = v(xdut.xcore.xsense.tail)
let out = v(xdut.xcore.xsense.out)
let dio = v(xdut.xcore.xsense.dio)
echo "tail_v = $&tail"
echo "dio_v = $&dio"
echo "out_v = $&out"
let cs = v(xdut.xcore.xsense.cs)
let sense = v(xdut.xcore.xsense.sense)
let shift = v(xdut.xcore.xsense.shift)
echo "cs_v = $&cs"
echo "sense_v = $&sense"
echo "shift_v = $&shift"

* SWEEP OF IREF OVER 3 LSB EITHER SIDE
dc iref $&istart $&istop $&istep
let vdiff = v(xdut.xcore.xsense.sense) - v(iref)
meas dc ibal when vdiff=0
meas dc itrip when v(cmp)=$vh
meas dc vrep_trip find v(xdut.xcore.xsense.sense) when v(cmp)=$vh
meas dc viref_trip find v(iref) when v(cmp)=$vh
let trip_err_lsb = (itrip - ibal)/$lsbv
let trip_err_mv = 1000*(vrep_trip - viref_trip)
let last = length(v(cmp)) - 1
let cmp_low = v(cmp)[0]
let cmp_high = v(cmp)[last]
let ibal_ma = 1000*ibal
echo "trip_err_lsb = $&trip_err_lsb"
echo "trip_err_mv = $&trip_err_mv"
echo "cmp_low = $&cmp_low"
echo "cmp_high = $&cmp_high"
echo "ibal_ma = $&ibal_ma"

* ngspice 45 can crash while it frees a mismatch netlist after the run, so leave first.
quit
.endc
.end
