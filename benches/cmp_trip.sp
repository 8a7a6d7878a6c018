comparator trip point against the OTA balance, bias DAC at code 16
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}

* CODE 16
vd4 d4s 0 {vdd}
vd3 d3s 0 0
vd2 d2s 0 0
vd1 d1s 0 0
vd0 d0s 0 0
rd4 d4s d4 500
rd3 d3s d3 500
rd2 d2s d2 500
rd1 d1s d1 500
rd0 d0s d0 500

xdac vdd vcc 0 d0 d1 d2 d3 d4 vbce bias_dac
xsense vdd 0 vbce iref cmp isense
iref iref 0 dc 0.875m
ccmp cmp 0 5f

.control
* BALANCE ESTIMATE
op
let vhalf = v(vdd)/2
let lsb = 0.025*0.875m
let rref = (v(vdd) - v(iref))/0.875m
let ibal0 = (v(vdd) - v(xsense.rep))/rref
let istart = ibal0 - 3*lsb
let istop = ibal0 + 3*lsb
let istep = lsb/200
set vh = "$&vhalf"
set lsbv = "$&lsb"

* SWEEP OF IREF OVER 3 LSB EITHER SIDE
dc iref $&istart $&istop $&istep
let vdiff = v(xsense.rep) - v(iref)
meas dc ibal when vdiff=0
meas dc itrip when v(cmp)=$vh
meas dc vrep_trip find v(xsense.rep) when v(cmp)=$vh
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
.endc
.end
