comparator settling after a code step, from 16 LSB of overdrive to a residual of 1/4 LSB
.include design/passives.sp
.include design/alyribbonamp.sp
.include benches/harness.inc

* RF PORTS TERMINATED
rsrc rfin 0 50
rload rfout 0 50

xdut rfin rfout vccpa vcc vdd 0 d4 d3 d2 d1 d0 iref cmp alyribbonamp

.control
* TIMING
* Up: code 31 to 15 at tup, cmp must rise. At thold the code goes to 0 and Iref to the down value,
* and cmp stays high. Down: code 0 to 16 at tdown, cmp must fall. Both steps run in one transient
* after every operating point, because ngspice 45 has crashed at an operating point that followed a
* transient. Each window is 12 us, three times the slowest recovery recorded (the first comparator
* at ss_hot), so that a late crossing still falls inside it.
let tedge = 2n
let window = 12u
let hold = 6u
let tup = 100n
let thold = tup + window
let tdown = thold + hold
let tstop = tdown + window

* SUPPLY AND REFERENCE DROP
* Sense voltages are carried between plots as mV below vcc, where $& keeps 1 uV.
op
let high = v(vdd)
set vhi = "$&high"
let half = v(vdd)/2
set vh = "$&half"
let drop = 1000*(v(vcc) - v(iref))
set rref = "$&drop"
let level = @iref[dc]
set inom = "$&level"
set settle_error = 0

* CODE STEPS AT 15 AND 16
alter vd4 dc = 0
alter vd3 dc = $vhi
alter vd2 dc = $vhi
alter vd1 dc = $vhi
alter vd0 dc = 0
op
let drop = 1000*(v(vcc) - v(xdut.xcore.xsense.sense))
set d14 = "$&drop"
alter vd0 dc = $vhi
op
let drop = 1000*(v(vcc) - v(xdut.xcore.xsense.sense))
set d15 = "$&drop"
alter vd4 dc = $vhi
alter vd3 dc = 0
alter vd2 dc = 0
alter vd1 dc = 0
alter vd0 dc = 0
op
let drop = 1000*(v(vcc) - v(xdut.xcore.xsense.sense))
set d16 = "$&drop"
alter vd0 dc = $vhi
op
let drop = 1000*(v(vcc) - v(xdut.xcore.xsense.sense))
set d17 = "$&drop"

* REFERENCES
* rref holds the Rs' drop at the harness's Iref, in mV. Iref moves Rs' by 1/4 LSB of the sense drop.
let rs_ref = $rref/$inom
let lsb_up = ($d16 - $d14)/2
let lsb_down = ($d17 - $d15)/2
let iref_up = ($d15 + 0.25*lsb_up)/rs_ref
let iref_down = ($d16 - 0.25*lsb_down)/rs_ref
set iup = "$&iref_up"
set idown = "$&iref_down"
set lup = "$&lsb_up"
set ldown = "$&lsb_down"
let lsb_up_ua = 1e6*lsb_up/rs_ref
let lsb_down_ua = 1e6*lsb_down/rs_ref
echo "lsb_up_ua = $&lsb_up_ua"
echo "lsb_down_ua = $&lsb_down_ua"

* UP: CODE 15 SETTLED, THEN CODE 31
alter iref dc = $iup
alter vd4 dc = 0
alter vd3 dc = $vhi
alter vd2 dc = $vhi
alter vd1 dc = $vhi
alter vd0 dc = $vhi
op
let residual = (1000*(v(vcc) - v(iref)) - 1000*(v(vcc) - v(xdut.xcore.xsense.sense)))/$lup
echo "residual_up_lsb = $&residual"
if v(cmp) < $vh
  echo "error: cmp is low at code 15 with Iref 1/4 LSB above it"
  set settle_error = 1
end
alter vd4 dc = $vhi
op
let overdrive = (1000*(v(vcc) - v(xdut.xcore.xsense.sense)) - 1000*(v(vcc) - v(iref)))/$lup
echo "overdrive_up_lsb = $&overdrive"
if v(cmp) > $vh
  echo "error: cmp is high at code 31"
  set settle_error = 1
end

* DOWN: CODE 16 SETTLED, THEN CODE 0
alter iref dc = $idown
alter vd3 dc = 0
alter vd2 dc = 0
alter vd1 dc = 0
alter vd0 dc = 0
op
let residual = (1000*(v(vcc) - v(xdut.xcore.xsense.sense)) - 1000*(v(vcc) - v(iref)))/$ldown
echo "residual_down_lsb = $&residual"
if v(cmp) > $vh
  echo "error: cmp is high at code 16 with Iref 1/4 LSB below it"
  set settle_error = 1
end
alter vd4 dc = 0
op
let overdrive = (1000*(v(vcc) - v(iref)) - 1000*(v(vcc) - v(xdut.xcore.xsense.sense)))/$ldown
echo "overdrive_down_lsb = $&overdrive"
if v(cmp) < $vh
  echo "error: cmp is low at code 0"
  set settle_error = 1
end

* COMPARATOR SUPPLY CURRENT
* With cmp high, the gain stage and the level shift's pull-up both conduct.
let icmp_vcc = @n.xdut.xcore.xsense.xm3.nsg13_hv_pmos[ids] + @n.xdut.xcore.xsense.xm4.nsg13_hv_pmos[ids]
let icmp_vcc = icmp_vcc + @n.xdut.xcore.xsense.xm5.nsg13_hv_pmos[ids] + @n.xdut.xcore.xsense.xmb.nsg13_hv_nmos[ids]
let icmp_vcc_ua = 1e6*abs(icmp_vcc)
let icmp_vdd_ua = 1e6*abs(@n.xdut.xcore.xsense.xmlsp.nsg13_lv_pmos[ids])
echo "icmp_vcc_ua = $&icmp_vcc_ua"
echo "icmp_vdd_ua = $&icmp_vdd_ua"

* OTA STATE BEFORE THE DOWN STEP
let level = v(xdut.xcore.xsense.out)
set out0 = "$&level"
let level = v(xdut.xcore.xsense.dio)
set dio0 = "$&level"

* STEPS
* The harness's own bit sources get the waveforms, so the bits still see their 500 ohm.
let t1 = tup + tedge
let t2 = thold + tedge
let t3 = tdown + tedge
set tup = "$&tup"
set t1 = "$&t1"
set thold = "$&thold"
set t2 = "$&t2"
set tdown = "$&tdown"
set t3 = "$&t3"
alter @vd4[pwl] = [ 0 $vhi $tup $vhi $t1 0 $tdown 0 $t3 $vhi ]
alter @vd3[pwl] = [ 0 $vhi $thold $vhi $t2 0 ]
alter @vd2[pwl] = [ 0 $vhi $thold $vhi $t2 0 ]
alter @vd1[pwl] = [ 0 $vhi $thold $vhi $t2 0 ]
alter @vd0[pwl] = [ 0 $vhi $thold $vhi $t2 0 ]
alter @iref[pwl] = [ 0 $iup $thold $iup $t2 $idown ]

save v(cmp) v(xdut.xcore.xsense.out) v(xdut.xcore.xsense.dio)
set tstop = "$&tstop"
tran 1n $tstop 0 2n

* UP
meas tran cmp_before_up find v(cmp) at=$tup
meas tran cmp_end_up find v(cmp) at=$thold
if cmp_before_up > $vh
  echo "error: cmp was not low before the up step"
  set settle_error = 1
end
if cmp_end_up < $vh
  echo "error: cmp is not high at the end of the up window"
  set settle_error = 1
else
  meas tran cross_up when v(cmp)=$vh cross=last from=$tup to=$thold
  let settle_up_ns = 1e9*(cross_up - $tup)
  echo "settle_up_ns = $&settle_up_ns"
end

* HOLD BEFORE THE DOWN STEP
meas tran out_hold find v(xdut.xcore.xsense.out) at=$tdown
meas tran dio_hold find v(xdut.xcore.xsense.dio) at=$tdown
let hold_out_mv = 1000*abs(out_hold - $out0)
let hold_dio_mv = 1000*abs(dio_hold - $dio0)
echo "hold_out_mv = $&hold_out_mv"
echo "hold_dio_mv = $&hold_dio_mv"
if hold_out_mv > 5 or hold_dio_mv > 5
  echo "error: the OTA had not reached its operating point at code 0 before the down step"
  set settle_error = 1
end

* DOWN
meas tran cmp_before_down find v(cmp) at=$tdown
meas tran cmp_end_down find v(cmp) at=$tstop
if cmp_before_down < $vh
  echo "error: cmp was not high before the down step"
  set settle_error = 1
end
if cmp_end_down > $vh
  echo "error: cmp is not low at the end of the down window"
  set settle_error = 1
else
  meas tran cross_down when v(cmp)=$vh cross=last from=$tdown to=$tstop
  let settle_down_ns = 1e9*(cross_down - $tdown)
  echo "settle_down_ns = $&settle_down_ns"
end

* WORSE OF THE TWO
if $settle_error = 0
  let settle_ns = settle_up_ns
  if settle_down_ns > settle_ns
    let settle_ns = settle_down_ns
  end
  echo "settle_ns = $&settle_ns"
  quit
end
quit 1
.endc
.end
