alyribbonamp trim held across the temperature range
.include design/passives.sp
.include design/alyribbonamp.sp
.include benches/harness.inc

* RF PORTS TERMINATED
rsrc rfin 0 50
rload rfout 0 50

xdut rfin rfout vccpa vcc vdd 0 d4 d3 d2 d1 d0 iref cmp alyribbonamp

.control
* TRIM AT THE CORNER'S TEMPERATURE
.include benches/trim_search.inc
tran 0.1n 100n
meas tran iq avg vccpa#branch from=80n to=100n
let iq_trimmed_ma = -1000*iq
echo "iq_trimmed_ma = $&iq_trimmed_ma"

* HOLD THE CODE AT THE OTHER END OF THE RANGE
* The chip may be trimmed cold and then warm up, or the reverse.
if $temp < 27
  option temp = 85
else
  option temp = -20
end
tran 0.1n 100n
meas tran iq avg vccpa#branch from=80n to=100n
let iq_hold_ma = -1000*iq
echo "iq_hold_ma = $&iq_hold_ma"

* ngspice 45 can crash while it frees a mismatch netlist after the run, so leave first.
quit
.endc
.end
