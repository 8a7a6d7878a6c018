alyribbonamp bias trim and quiescent current
.include design/passives.sp
.include design/alyribbonamp.sp
.include benches/harness.inc

* RF PORTS TERMINATED
rsrc rfin 0 50
rload rfout 0 50

xdut rfin rfout vccpa vcc vdd 0 d4 d3 d2 d1 d0 iref cmp alyribbonamp

.control

* SEARCH
* An operating point after a transient crashed ngspice 45 with a heap fault in one run of six at the
* crossings, so the only transient comes last. The current before trim is read at the search's own
* operating point at mid code, which holds the emitters' self-heating at its steady state.
.include benches/trim_search.inc
echo "iq_pre_ma = $trim_iq_mid"

* AFTER TRIM
* The replica's cascode collectors are saved for the stage-to-replica ratio, which is near 4/3 (32
* stage emitters against the replica's 24 at equal density).
save all
foreach n 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  save @q.xdut.xcore.xsense.xqc{$n}.qnpn13g2[ic]
end
tran 0.1n 100n
meas tran iq avg vccpa#branch from=80n to=100n
meas tran iq_early avg vccpa#branch from=60n to=80n
meas tran ivcc avg vcc#branch from=80n to=100n
meas tran ivdd avg vdd#branch from=80n to=100n
let replica = 0*time
foreach n 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let replica = replica + @q.xdut.xcore.xsense.xqc{$n}.qnpn13g2[ic]
end
meas tran irep avg replica from=80n to=100n
let iq_ma = -1000*iq
let settle_pct = 100*abs(iq - iq_early)/abs(iq)
let pq_mw = -1000*(mean(v(vccpa))*iq + mean(v(vcc))*ivcc + mean(v(vdd))*ivdd)
let ratio = -iq/irep
echo "iq_ma = $&iq_ma"
echo "iq_settle_pct = $&settle_pct"
echo "pq_mw = $&pq_mw"
echo "stage_replica_ratio = $&ratio"

* ngspice 45 can crash while it frees a mismatch netlist after the run, so leave first.
quit
.endc
.end
