* SOLVER
* A 1 Tohm shunt from every node to ground (1 pA at 1 V). Without it, one operating point of the trim
* search in the common-mode bench at ff_hot failed in gmin and source stepping and in the transient
* operating point, and every later analysis of the run failed after it.
.option rshunt=1e12

* SUPPLIES
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vccpa vccpa 0 {vcc}

* TRIM BITS
* Driven as a logic output would drive them, through its on-resistance
vd4 d4s 0 dc 0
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
.param iref_ma=0.875
iref iref 0 dc {iref_ma*1m}

* SAR input load
ccmp cmp 0 5f
