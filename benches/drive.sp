alyribbonamp single-tone drive sweep at 28 GHz
.include design/passives.sp
.include design/alyribbonamp.sp
.include benches/harness.inc

* SOURCE AND LOAD
* One transient steps the tone's amplitude through the sweep: ngspice 45 fails at the first time point
* of a second transient on this circuit, and a single run also starts each point from the last one.
venvelope envelope 0 pwl(0 0 1n 0)
brf src 0 v = v(envelope)*sin(2*pi*28e9*time)
vsmall src small dc 0 ac 1 ; drives the AC gain estimate, zero in the transient
rsrc small rfin 50
rload rfout 0 50

xdut rfin rfout vccpa vcc vdd 0 d4 d3 d2 d1 d0 iref cmp alyribbonamp

.control
.include benches/trim_search.inc

* SWEEP PLAN
* One point 20 dB below the estimated input P1dB as the phase reference, then seven in 1.5 dB steps
* from 6 dB below to 3 dB above it. The estimate moves with each corner's small-signal gain, taken
* from an AC run at the trimmed bias, toward an OP1dB of 8 dBm (6.2 to 9.5 dBm over the corners).
ac lin 1 28e9 28e9
let small_gain = db(2*v(rfout))
set small_gain = "$&small_gain"
setplot const
let pin_est = 8 + 1 - $small_gain
echo "gain_ac_db = $small_gain"
let offsets = vector(8)
let offsets[0] = -20
let offsets[1] = -6
let offsets[2] = -4.5
let offsets[3] = -3
let offsets[4] = -1.5
let offsets[5] = 0
let offsets[6] = 1.5
let offsets[7] = 3

* TIMING
* Each point settles 8 ns (the base feed and the emitters' thermal constants are a few ns), then 30
* whole cycles are measured. With 8 ns the stage current drifted by less than 0.01% over the measured
* cycles at ss_hot, ff_hot and at fast, 85 C and vcc 1.9 V. The amplitude moves over 200 ps at each step:
* over 50 ps the transient stopped on a time step at the start of the last point at ff_hot.
let freq = 28e9
let period = 1/freq
let tsettle = 8n
let tpoint = tsettle + 30*period
let tramp = 200p
let tmax = period/64

echo "# point pin_dbm vsource_v start_s stop_s" > drive_points
set envelope = ( )
let previous = 0
foreach k 0 1 2 3 4 5 6 7
  let pin = pin_est + offsets[$k]
  let vamp = sqrt(8*50*1e-3*10^(pin/10))
  let tbegin = $k*tpoint
  let tflat = tbegin + tramp
  let tstart = tbegin + tsettle
  let tend = tbegin + tpoint
  echo "$k $&pin $&vamp $&tstart $&tend" >> drive_points
  set envelope = ( $envelope $&tbegin $&previous $&tflat $&vamp )
  let previous = vamp
end
set envelope = ( $envelope $&tend $&vamp )
alter @venvelope[pwl] = [ $envelope ]
let tstop = tend

save v(rfout) vccpa#branch vcc#branch vdd#branch v(xdut.xcore.x1a) v(xdut.xcore.x1b) v(xdut.xcore.outp_stage) v(xdut.xcore.outn_stage) v(xdut.xcore.x2a) v(xdut.xcore.x2b)
tran $&tmax $&tstop 0 $&tmax
wrdata drive_record v(rfout) vccpa#branch vcc#branch vdd#branch v(xdut.xcore.x1a) v(xdut.xcore.x1b) v(xdut.xcore.outp_stage) v(xdut.xcore.outn_stage) v(xdut.xcore.x2a) v(xdut.xcore.x2b)

* ngspice 45 can crash while it frees a mismatch netlist after the run, so leave first.
quit
.endc
.end
