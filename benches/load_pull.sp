alyribbonamp drive sweep into an ideal differential load
.include design/passives.sp
.include design/alyribbonamp.sp
.include benches/harness.inc

* SOURCE AND INPUT BALUN
venvelope envelope 0 pwl(0 0 1n 0)
brf src 0 v = v(envelope)*sin(2*pi*28e9*time)
vsmall src small dc 0 ac 1
rsrc small rfin 50
xbalun_in rfin 0 inp inn 0 balun_in

* The core sits one level down, as in the whole amplifier, so that the trim search finds its probe.
.subckt bench_core inp inn outp outn vcc vdd gnd d4 d3 d2 d1 d0 iref cmp
xcore inp inn outp outn vcc vdd gnd d4 d3 d2 d1 d0 iref cmp alyribbonamp_core
.ends bench_core
xdut inp inn outp outn vcc vdd 0 d4 d3 d2 d1 d0 iref cmp bench_core

* IDEAL LOAD
* A resistor and an inductor in parallel across the core's output ports, where the output balun lands.
* The inductor tunes out the output capacitance, damping_out's included, as the balun does. The
* collectors are fed through a centre-tapped pair coupled at 0.9975: the differential mode sees 80 nH
* across the load (j14 kohm), the common mode 50 pH to the supply, as through the output balun. A
* capacitor that tuned out the 80 nH stopped every operating point of the trim search.
.param r_load=200 l_load=340p
.param l_feed=20n
.param k_feed=0.9975
lfeedp outp vccpa {l_feed}
lfeedn vccpa outn {l_feed}
kfeed lfeedp lfeedn {k_feed}
rload outp outn {r_load}
lload outp nload {l_load}
cload nload outn 20p                ; -j0.28 ohm, opens the inductor loop at DC

.control
.include benches/trim_search.inc

* SWEEP PLAN
* As in the drive bench, from the AC gain into the load's resistance toward an output P1dB of 8 dBm
ac lin 1 28e9 28e9
let small_gain = db(v(outp) - v(outn)) + 10*log10(200/@rload[r])
set small_gain = "$&small_gain"
let r_tmp = @rload[r]
echo "$&r_tmp" > load_resistance

* The load at the core's output ports, where the output balun lands (damping_out included), and
* the same through the 16 pH buses at the stage's own ports
let port_current = (l.xdut.xcore.xbuses.loutp#branch - l.xdut.xcore.xbuses.loutn#branch)/2
let port_z = (v(outp) - v(outn))/port_current
let port_r = real(port_z)
let port_x = imag(port_z)
echo "port_r_ohm = $&port_r"
echo "port_x_ohm = $&port_x"
let stage_z = (v(xdut.xcore.outp_stage) - v(xdut.xcore.outn_stage))/port_current
let stage_r = real(stage_z)
let stage_x = imag(stage_z)
echo "stage_r_ohm = $&stage_r"
echo "stage_x_ohm = $&stage_x"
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

save v(outp) v(outn) vccpa#branch vcc#branch vdd#branch v(xdut.xcore.x1a) v(xdut.xcore.x1b) v(xdut.xcore.outp_stage) v(xdut.xcore.outn_stage) v(xdut.xcore.x2a) v(xdut.xcore.x2b)
tran $&tmax $&tstop 0 $&tmax
let vload = v(outp) - v(outn)
wrdata drive_record vload vccpa#branch vcc#branch vdd#branch v(xdut.xcore.x1a) v(xdut.xcore.x1b) v(xdut.xcore.outp_stage) v(xdut.xcore.outn_stage) v(xdut.xcore.x2a) v(xdut.xcore.x2b)

* ngspice 45 can crash while it frees a mismatch netlist after the run, so leave first.
quit
.endc
.end
