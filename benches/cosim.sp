alyribbonamp SAR trim cosimulation from a supply ramp
.include design/passives.sp
.include design/alyribbonamp.sp

* SOLVER
.option rshunt=1e12

* SUPPLIES
* vcc comes up first, then vdd. The logic is held in reset until both have settled.
.param tvcc=10n tvdd=0.5u tramp=1u
vcc vcc 0 pwl(0 0 {tvcc} 0 {tvcc+tramp} {vcc})
vccpa vccpa 0 pwl(0 0 {tvcc} 0 {tvcc+tramp} {vcc})
vdd vdd 0 pwl(0 0 {tvdd} 0 {tvdd+tramp} {vdd})

* RF PORTS TERMINATED
rsrc rfin 0 50
rload rfout 0 50

* The amplifier comes first in the deck, so its devices draw the same mismatch as in the trim bench.
xdut rfin rfout vccpa vcc vdd 0 d4 d3 d2 d1 d0 iref cmp alyribbonamp

* REFERENCE CURRENT
* The bench's reference needs compliance from vcc through Rs', so it rises with vcc.
.param iref_ma=0.875
iref iref 0 pwl(0 0 {tvcc} 0 {tvcc+tramp} {iref_ma*1m})

* CLOCK, RESET AND START
* 10 MHz with 2 ns edges through 50 ohm. Rising edges fall at 50 ns + k 100 ns, and start is high
* across exactly one of them.
.param trst=2.5u tstart=3u
vclk clk_source 0 pulse(0 {vdd} 50n 2n 2n 48n 100n)
rclk clk_source clk 50
cclk clk 0 5f
vrst rst_source 0 pwl(0 0 {trst} 0 {trst+2n} {vdd})
rrst rst_source rst_n 50
vstart start_source 0 pwl(0 0 {tstart} 0 {tstart+2n} {vdd} {tstart+100n} {vdd} {tstart+102n} 0)
rstart start_source start 50

* LOGIC
* Icarus runs the RTL. The bridges' delays are set here, because XSPICE's default of 1 ns would
* add to the settling window. Clock, reset and start cross at vdd/2 alone: a band of x on the clock
* would give Verilog two rising edges a cycle (0 to x and x to 1). cmp between 0.3 and 0.7 vdd reaches
* the RTL as x, and an x output leaves the bridge at vdd/2.
ain [clk rst_n start] [clk_d rst_n_d start_d] logic_in
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
acmp [cmp] [cmp_d] cmp_in
.model cmp_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p
asar [clk_d rst_n_d start_d cmp_d] [code4_d code3_d code2_d code1_d code0_d done_d] sar_trim
.model sar_trim d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_trim.vvp"]
aout [code4_d code3_d code2_d code1_d code0_d done_d] [code4 code3 code2 code1 code0 done] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

* OUTPUT DRIVERS
* Each code bit leaves the logic through a buffer of two kit inverters on vdd.
.subckt logic_buffer in out vdd gnd
xn1 mid in gnd gnd sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
xp1 mid in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u
xn2 out mid gnd gnd sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
xp2 out mid vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u
cwire out gnd 5f
.ends logic_buffer
xb4 code4 d4 vdd 0 logic_buffer
xb3 code3 d3 vdd 0 logic_buffer
xb2 code2 d2 vdd 0 logic_buffer
xb1 code1 d1 vdd 0 logic_buffer
xb0 code0 d0 vdd 0 logic_buffer
ccmp cmp 0 5f

.control
save vccpa#branch v(vdd) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(cmp)
let tend = 7.5u
tran 2n $&tend 0 5n uic

* BEFORE TRIM
* After reset the logic holds mid code (16).
meas tran ipre avg vccpa#branch from=2.6u to=3u

* DONE
meas tran tdone when v(done)=0.6 rise=1
let from = tdone + 0.4u
let to = tdone + 0.9u
if to > tend
  echo "error: done came too late to measure the current after it"
end
meas tran ivccpa avg vccpa#branch from=$&from to=$&to

* CODE
* Every bit must sit at a rail at the end. A bit at vdd/2 is an unknown from the logic.
meas tran vhigh find v(vdd) at=$&tend
let code = 0
let unknown = 0
foreach bit 4 3 2 1 0
  meas tran level find v(code$bit) at=$&tend
  if level > 0.9*vhigh
    let code = code + 2^$bit
  else
    if level > 0.1*vhigh
      let unknown = unknown + 1
    end
  end
end
if unknown > 0
  echo "error: $&unknown code bits are unknown after done"
end

let iq_pre_ma = -1000*ipre
let iq_ma = -1000*ivccpa
let tdone_us = 1e6*tdone
echo "iq_pre_ma = $&iq_pre_ma"
echo "code = $&code"
echo "tdone_us = $&tdone_us"
echo "iq_ma = $&iq_ma"
quit
.endc
.end
