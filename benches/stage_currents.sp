alyribbonamp stage currents over the single-tone drive sweep at 28 GHz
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
* cycles at ss_hot, ff_hot and at fast, 85 C and vcc 1.9 V. The amplitude moves over 200 ps at each step
* (the stage-currents and load-pull records on the final design were made with 50 ps).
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

* X1 NETWORK
* The damping capacitors and the tuning inductor across x1a and x1b. Their saves and the network's
* current a side, positive from each x1 into the network, are named here and nowhere else.
set x1_network_saves = ( @r.xdut.xcore.xcoils.xcda.r1[i] @r.xdut.xcore.xcoils.xcdb.r1[i] l.xdut.xcore.xcoils.ltune#branch )
set x1_network_a_current = "@r.xdut.xcore.xcoils.xcda.r1[i] + l.xdut.xcore.xcoils.ltune#branch"
set x1_network_b_current = "@r.xdut.xcore.xcoils.xcdb.r1[i] - l.xdut.xcore.xcoils.ltune#branch"

* DAMPING NETWORKS
* damping_in and damping_out are taken at their ports, by KCL on the port nets from the bus and balun
* currents around them, so that a change inside either network needs no change here. Positive from
* the port into the network.
set damping_saves = ( l.xdut.xcore.xbuses.linp#branch l.xdut.xcore.xbuses.linn#branch l.xdut.xbalun_in.ls1#branch l.xdut.xbalun_in.ls2#branch l.xdut.xbalun_out.lo1#branch l.xdut.xbalun_out.lo2#branch )
set damping_in_a_current = "-l.xdut.xbalun_in.ls1#branch - l.xdut.xcore.xbuses.linp#branch"
set damping_in_b_current = "l.xdut.xbalun_in.ls2#branch - l.xdut.xcore.xbuses.linn#branch"
set damping_out_a_current = "l.xdut.xcore.xbuses.loutp#branch - l.xdut.xbalun_out.lo1#branch"
set damping_out_b_current = "l.xdut.xcore.xbuses.loutn#branch + l.xdut.xbalun_out.lo2#branch"

* STAGE DEVICES
* The extracted stage numbers its devices and nets anew, so each side's CE and CB devices and CE base
* nodes are listed from this run's cells.spice. source reads a file as commands, not as a netlist, only when its name holds
* spice.rc.
shell rm -f stage_devices.spice.rc
shell PYTHONPATH=$ROOT python3 -m alyribbonamp.currents devices cells.spice xdut.xcore.xstage stage_devices.spice.rc
source stage_devices.spice.rc

* SAVES
* The drive bench's vectors, then every CE and CB device's current, the coils, the x1 network, the
* stage's output ports, every CE base, vbce and the currents around the damping networks. [ic] and [ie] leave out the current of the overlap and extrinsic
* base-collector capacitances.
save v(rfout) vccpa#branch vcc#branch vdd#branch v(xdut.xcore.x1a) v(xdut.xcore.x1b) v(xdut.xcore.outp_stage) v(xdut.xcore.outn_stage) v(xdut.xcore.x2a) v(xdut.xcore.x2b)
save $ce_a_devices $ce_b_devices $cb_a_devices $cb_b_devices $cb_emitter_a_devices $cb_emitter_b_devices
save l.xdut.xcore.xcoils.la#branch l.xdut.xcore.xcoils.lb#branch $x1_network_saves
save l.xdut.xcore.xbuses.loutp#branch l.xdut.xcore.xbuses.loutn#branch
save $ce_base_a_nodes $ce_base_b_nodes v(xdut.xcore.vbce) $damping_saves
tran $&tmax $&tstop 0 $&tmax

* SIDE SUMS
* Positive in the direction of the bias current: into the collectors, out of the CB emitters, through
* the coils from x2 to x1. The load current leaves the stage's output port.
let ce_a = 0
foreach device $ce_a_devices
  let ce_a = ce_a + $device
end
let ce_b = 0
foreach device $ce_b_devices
  let ce_b = ce_b + $device
end
let cb_a = 0
foreach device $cb_a_devices
  let cb_a = cb_a + $device
end
let cb_b = 0
foreach device $cb_b_devices
  let cb_b = cb_b + $device
end
let cb_emitter_a = 0
foreach device $cb_emitter_a_devices
  let cb_emitter_a = cb_emitter_a - $device
end
let cb_emitter_b = 0
foreach device $cb_emitter_b_devices
  let cb_emitter_b = cb_emitter_b - $device
end
let coil_a = -l.xdut.xcore.xcoils.la#branch
let coil_b = l.xdut.xcore.xcoils.lb#branch
let x1_network_a = $x1_network_a_current
let x1_network_b = $x1_network_b_current
let load_a = l.xdut.xcore.xbuses.loutp#branch
let load_b = l.xdut.xcore.xbuses.loutn#branch
let damping_in_a = $damping_in_a_current
let damping_in_b = $damping_in_b_current
let damping_out_a = $damping_out_a_current
let damping_out_b = $damping_out_b_current

* CE BASES
* Each side's mean base voltage and, at each time, its highest base, from which the CE's largest Vbc
* is taken against x1. The highest is built as max(a, b) = (a + b + |a - b|)/2.
let ce_base_a = 0
let ce_base_top_a = -10
let ce_base_count = 0
foreach node $ce_base_a_nodes
  let ce_base_a = ce_base_a + $node
  let ce_base_top_a = 0.5*(ce_base_top_a + $node + abs(ce_base_top_a - $node))
  let ce_base_count = ce_base_count + 1
end
let ce_base_a = ce_base_a/ce_base_count
let ce_base_b = 0
let ce_base_top_b = -10
let ce_base_count = 0
foreach node $ce_base_b_nodes
  let ce_base_b = ce_base_b + $node
  let ce_base_top_b = 0.5*(ce_base_top_b + $node + abs(ce_base_top_b - $node))
  let ce_base_count = ce_base_count + 1
end
let ce_base_b = ce_base_b/ce_base_count

* The columns' order is alyribbonamp.currents.RECORD_VECTORS.
wrdata stage_record v(rfout) vccpa#branch vcc#branch vdd#branch v(xdut.xcore.x1a) v(xdut.xcore.x1b) v(xdut.xcore.outp_stage) v(xdut.xcore.outn_stage) v(xdut.xcore.x2a) v(xdut.xcore.x2b) ce_a ce_b cb_a cb_b cb_emitter_a cb_emitter_b coil_a coil_b x1_network_a x1_network_b load_a load_b ce_base_a ce_base_b ce_base_top_a ce_base_top_b damping_in_a damping_in_b damping_out_a damping_out_b v(xdut.xcore.vbce)

* ngspice 45 can crash while it frees a mismatch netlist after the run, so leave first.
quit
.endc
.end
