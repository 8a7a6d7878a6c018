alyribbonamp start-up from zero supplies
.include design/passives.sp
.include design/alyribbonamp.sp

* RAMPS
* The first supply stays up alone for one ramp length before the second starts. The slow ramp
* (10 us) is long against every time constant of the bias, so the reference passes through each
* quasi-static state. The fast ramp (10 ns) is shorter than the reference's own start (xrfeed into
* the 1 pF at feed, about 40 ns).
.param tramp=10u tvcc=10u tvdd=30u

* SUPPLIES
vcc vcc 0 pwl(0 0 {tvcc} 0 {tvcc+tramp} {vcc})
vccpa vccpa 0 pwl(0 0 {tvcc} 0 {tvcc+tramp} {vcc})
vdd vdd 0 pwl(0 0 {tvdd} 0 {tvdd+tramp} {vdd})

* CODE 16
* d4 is a logic output on vdd, so it rises with vdd.
vd4 d4s 0 pwl(0 0 {tvdd} 0 {tvdd+tramp} {vdd})
vd3 d3s 0 dc 0
vd2 d2s 0 dc 0
vd1 d1s 0 dc 0
vd0 d0s 0 dc 0
rd4 d4s d4 500
rd3 d3s d3 500
rd2 d2s d2 500
rd1 d1s d1 500
rd0 d0s d0 500

* REFERENCE CURRENT
* The bench's reference needs compliance from vcc through Rs', so it rises with vcc.
.param iref_ma=0.875
iref iref 0 pwl(0 0 {tvcc} 0 {tvcc+tramp} {iref_ma*1m})
ccmp cmp 0 5f

* RF PORTS TERMINATED
rsrc rfin 0 50
rload rfout 0 50

xdut rfin rfout vccpa vcc vdd 0 d4 d3 d2 d1 d0 iref cmp alyribbonamp

.control
save vccpa#branch
setplot const
let startup_iq = vector(4)
let startup_settle = 0
let case = 0

* CASES
* uic: no operating point before the ramp, every node starts at zero
foreach ramp 10n 10u
  foreach order vcc_first vdd_first
    alterparam tramp = $ramp
    strcmp vcc_first "$order" "vcc_first"
    if $vcc_first = 0
      alterparam tvcc = $ramp
      alterparam tvdd = 3*$ramp
    else
      alterparam tvdd = $ramp
      alterparam tvcc = 3*$ramp
    end
    reset
    let tend = 4*$ramp + 1u
    let tstep = $ramp/50
    if tstep > 20n
      let tstep = 20n
    end
    let from = tend - 200n
    let early = tend - 400n
    tran $&tstep $&tend 0 $&tstep uic
    meas tran ivccpa avg vccpa#branch from=$&from to=$&tend
    meas tran ivccpa_early avg vccpa#branch from=$&early to=$&from
    let iq_ma = -1000*ivccpa
    let settle_pct = 100*abs(ivccpa - ivccpa_early)/abs(ivccpa)
    echo "iq_{$order}_{$ramp}_ma = $&iq_ma"
    echo "settle_{$order}_{$ramp}_pct = $&settle_pct"
    set case_iq = "$&iq_ma"
    set case_settle = "$&settle_pct"
    setplot const
    let startup_iq[case] = $case_iq
    if $case_settle > startup_settle
      let startup_settle = $case_settle
    end
    let case = case + 1
  end
end

setplot const
echo "settle_max_pct = $&startup_settle"
.include benches/startup_worst.inc
quit
.endc
.end
