Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
Each row below is a failing case they showed, what was changed, and the test or run that covers
it. Results name the run that made them. rc_stage is drawn, and the RF figures (S-parameters,
drive) are from the extracted stage (capacitance only) with the bus inductances carried in the
lumped passives. The DC figures (operating points, trim, comparator) are from the schematic
netlists, since a capacitance-only extraction moves no operating point.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and result
   * - R1
     - Every npn13G2 instance draws its own area factor (10% one sigma). One replica device against
       two stage devices leaves a 12% ratio error after trim.
     - serious
     - 16 separate Nx 1 CE devices a half, a replica of 16 at the same density, every one with its
       own base ballast (DC degeneration near 3).
     - Trim bench, 200 fixed seeds at ss_hot, ss_cold, ff_cold and ff_hot
       (``records/trim_seeds.txt``, with the 35 um ballasts): every one of the 800 samples holds
       (13.00-15.08 mA), and the stage-to-replica ratio's sigma is 1.61% (ss_hot) to 2.26% (ff_cold)
       of its mean. The ballast
       was later cut to 26 kohm (DC degeneration about 1.4) for the class-AB rise (R5), which doubles
       this term against the plan. The replica (24 emitters) now lies in rc_stage's CE rows (T5).
   * - R2
     - The Iq error budget summed to 8.5% before the area term.
     - serious
     - Budget rebuilt on the kit's numbers (7.3% worst plus root sum).
     - Rebuilt from the measured terms in the third review (T5 row). The measured spread closes at
       every corner and crossing; with the stage 0.5 K warmer than the replica added, ff_cold's mean +
       3 sigma reaches about 15.20 mA against 15.12 mA, so the budget is listed as open in
       ``signoff/pending``.
   * - R3
     - PMOS DAC sources on a 1.08 V vdd leave saturation at high codes at ss_cold, so the search
       ends at 31 at a low bias.
     - serious
     - The DAC current is folded through an sg13_hv PMOS mirror on vcc into the ballasted diode.
       In the design the DAC's NMOS sources also sit on vcc (vdd only switches their gates). A
       search that ends at a rail prints ``trim_rail = 1`` and the current that the part would have
       at that code (T1).
     - DAC sweep at every corner (``records/dac_sweep.txt``): monotonic, DNL at most 0.015 LSB,
       least saturation margin 0.13 V (ff_hot) in the DAC and 0.14 V (ss_cold) in the fold. Codes 0
       and 31 give 6.5-7.5 mA and 19.4-22.1 mA of stage current, so 14 mA is inside the range at every
       corner. Iref of 0.3 and 2.0 mA at ss_cold and ff_hot (``records/trim_rails.txt``): every search
       ends at a rail (code 0 or 31) with ``trim_rail = 1`` and prints its current, 6.68-7.47 mA and
       19.9-22.1 mA. At the crossings (``records/crossings_dac_sweep.txt``) the DAC stays monotonic;
       the fold's least margin falls to 0.04 V with slow devices and bcs passives, where the part
       trims to code 11.
   * - R4
     - With a fixed LSB the half-LSB offset is not half an LSB once the unit current spreads.
     - minor
     - Budgeted as 2% worst.
     - Part of the iq_trim row (above). Not separated from the other terms.
   * - R5
     - At vcc 1.9 V class A at 7 mA a side gives about 5.7 dBm, below 6 dBm.
     - serious
     - Class AB, PAE on the collector power with the all-supply figure beside it. The plan's 120-130
       ohm load gave 4.8 dBm at ss_hot once the design ran, so the ballast was cut to 26 kohm (the
       average current can then rise under drive) and the output balun now presents about 200 ohm.
     - On the schematic the drive bench met the row: 6.37 dBm at ss_hot, 7.24 at ss_cold and 9.89
       at ff_hot, three attempts kept in ``notes/rc_stage-compression.md``. On the extracted stage it
       is not met: drive at every corner (``records/drive_corners.txt``) gives OP1dB 4.03 dBm at tt, 2.25 at ss_hot,
       3.03 at ss_cold, 3.79 at ff_cold and 3.73 at ff_hot, and peak PAE 18.5, 13.7, 15.2, 17.9
       and 18.7%. Four
       attempts on the extracted stage are kept in ``notes/rc_stage-extracted-retune.md``, and op1db,
       op1db_tt and pae_peak stand in ``signoff/pending`` with these figures.
   * - R6
     - vcb = 0.8 vcc moves x2 by 0.29 V over corners: Q1 saturates at ss_cold, Vce nears 1.5 V at
       ff_hot.
     - serious
     - cb_bias is a Vbe multiplier (1.8 Vbe of a device at the stage's density) under a small
       share of vcc, so that the low vcc and high Vbe of the slow corners offset each other.
     - Operating point after trim at every corner (``records/bias_point.txt``, made again on the
       final design, with the CB feed's 1 kohm): x2 from 0.631 V (ss_hot) to 0.805 V (ff_cold); Q1's
       Vbc at DC from 0.021 V (ff_hot) to 0.183 V (ss_cold). The plan's 0.75 +- 0.05 V window gave
       way to the CE's largest Vbc at OP1dB and the lower Vce peak (V5): with x2 moved 0.2 V lower at
       the four outer corners OP1dB still rises (``records/x2_headroom.txt``,
       ``notes/cb_bias-x2-headroom.md``), so Q1's base-collector junction does not set the
       compression at today's x2.
   * - R7
     - The 5T OTA balances at vdd - Vsg while an inverter trips near vdd/2: offset, and a band
       where cmp is neither 0 nor 1.
     - minor
     - A PMOS common-source stage matched to the mirror, then two inverters.
     - Comparator trip over +-3 LSB of Iref at every corner (``records/cmp_trip.txt``): the trip
       lies within 0.0025 LSB of balance (the sweep's step) and cmp reaches 5 uV and vdd. Trip error
       over 20 fixed seeds at tt and ff_hot (``records/cmp_offset.txt``): sigma 0.44 and 0.45 mV
       (0.077 and 0.086 LSB), largest 0.25 LSB, after the comparator was sped up for T2. The RTL
       reads cmp as 1 only when it is exactly 1, and the cosim bench passes cmp to it through a
       bridge that gives x between 0.3 and 0.7 vdd and fails on an unknown code bit or no done. In
       ``records/cosim_cases.txt`` (the cosim bench from the supply ramp, rc_stage extracted) Iref
       lies 1/16 LSB above and below the edges below codes 8 and 24 at every corner: all 20 runs end
       on the code below the edge or on the edge code as expected, with done and no unknown bit.
   * - R8
     - One 2 pF cap at the CB bases self-resonates near 30 GHz with its feed.
     - minor
     - Eight 385 fF cap_cmim a CB base, returned together on gcba or gcbb through 15 pH outside the
       cell and 8 pH of drawn strap.
     - The eight caps of a half share that 23 pH return, so the base resonates near 19 GHz and is
       inductive from 28 to 60 GHz (the plan's 66 GHz assumed 15 pH a cap; corrected in the fourth
       review, U6). The common-mode loop record (``records/cm_loop.txt``, ff_cold) shows the base
       network's real part at 6.2 ohm or more from 40 to 60 GHz with the design's damping, and the
       candidates' record (``records/cm_candidates.txt``) that a shorter or split return lowers the
       common-mode K without the x1 damping (-6.03 at 23 pH, -9.06 at 4 pH), so the bases are not
       the source of that loop. The sp and cm benches carry the return outside the extracted stage.
   * - R9
     - The flow bench printed figures that no locked row reads.
     - minor
     - The flow bench prints ``violations``, the routing DRC count and the kit's KLayout DRC count
       of the routed GDS together.
     - ``signoff sim signoff/alyribbonamp.toml flow`` (the flow bench of the CI run): 0 violations,
       setup slack 78.6 ns at the slow corner and hold slack 0.136 ns at the fast corner with the
       5% derate, 95 cells (``notes/sar_trim.md``).
   * - R10
     - Measurement faults against spec rows would rerun the drive sweep at every corner.
     - minor
     - The measurement faults run the measurement's pytest files. The circuit faults aim at short
       benches: the compensation slip at the loop bench (bias_loop_pm), the swapped coil crossing
       at the sp bench (k_dm), and the logic slip at the logic bench (sar_logic).
     - The two measurement faults run the pytest files and take a few seconds. The crossing fault
       reruns the sp bench at the five corners (32 s in ``signoff run --only faults``), and its copy
       moves the model bench's figures at tt (model gain 17.93 against 19.16 dB, OP1dB 5.13 against
       4.13 dBm, small-signal phase 156.5 against -1.9 deg).
   * - R11
     - A ballast scaled by the count of emitters it feeds does not degenerate like the stage's
       separate ballasts, so the stage-to-replica ratio moves with the ballast drop.
     - serious
     - One ballast size for every instance of the stage, the replica and the mirror diode. A test
       compares the three files.
     - Trim with mismatch off at ss_hot and ss_cold with the ballast at half, once and 1.5 times
       the design (``records/ballast.txt``): the ratio runs from 1.3328 to 1.3331 at ss_hot and from 1.3329
       to 1.3331 at ss_cold, a move of 0.02% now that the replica shares the stage's rows.
   * - R12
     - The replica's collector sits higher than the stage's, so Early effect and self-heating give a
       systematic ratio error.
     - serious
     - The replica now lies in the stage's CE rows and its collector is held at x1's level by
       CB replicas (T5); the mean is set through the Rs'/Rs ratio with the half-LSB offset.
     - Trim with mismatch off at every corner (``records/trim_nominal.txt``): stage-to-replica
       ratio 1.3292 (ss_hot) to 1.3319 (ff_cold) against the 32/24 of the emitter counts, Iq after
       trim 13.87 mA (ff_cold) to 14.18 mA (tt), with the 35 um ballasts (1.3330 to 1.3331 with the
       50 um ones).
   * - R13
     - At ff_hot the inverter's threshold sits far from the OTA's balance, so cmp sticks over a band
       of about 1 LSB.
     - serious
     - As R7.
     - As R7, every corner.
   * - R14
     - A 100 ohm load clips at 1.9 V, and a 300 pH interstage coil adds to the lower Vce.
     - serious
     - L_dm 90 pH. The load is about 200 ohm (see R5), so the upper device's least Vce is printed
       for every point of the drive sweep.
     - Drive at every corner on the extracted stage (``records/drive_corners.txt``): the lower
       devices' Vce peak over the whole sweep is 0.97 V (ss_hot) to 1.05 V (ff_cold), against the specification's
       1.5 V. At the sweep's top point (7.0 to 8.1 dBm of output, 3.9 to 4.8 dB above OP1dB) the upper
       devices keep 0.41 V (ff_cold) to 0.54 V (ss_hot) of Vce, in the same record.
   * - R15
     - Eight points 3 dB apart can straddle OP1dB - 3 dB and miss the largest AM-PM.
     - serious
     - One reference point and seven 1.5 dB apart, AM-PM interpolated at OP1dB - 3 dB.
     - ``tests/test_measure.py::test_ampm_reaches_exactly_three_degrees_at_the_limit`` passes:
       the sweep peaks at 2.67 deg at a point and the interpolated value, 3.03 deg, is returned.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and result
   * - S1
     - Extraction gives no inductance, so once rc_stage is drawn the CB decoupling would reach an
       ideal ground and the stability rows would pass a stage that could oscillate.
     - serious
     - The CB decoupling caps return through their own ports (gcba, gcbb), and the top level puts
       15 pH from each to ground, outside the drawn cell, so every extracted run keeps it.
     - rc_stage is drawn with gcba and gcbb apart from gnd (LVS matches them as ports), and the top
       level puts 15 pH of return and the 8 pH of the drawn strap from each to ground, outside the
       extracted cell. With the stage extracted the common-mode K first fell to 0.2 near 54 GHz at
       ff_cold, which the x1 damping network mends (``notes/rc_stage-extracted-retune.md``). sp and cm
       at every corner on the extracted stage: S21 13.96 dB (ss_hot) to 22.87 dB (ff_cold), differential K at
       least 3.17 and delta at most 0.933 (ff_cold), common-mode K at least 1.63 (ff_cold) and delta
       at most 0.871 (ss_cold), S11 at most -10.48 dB (ss_hot), from ``signoff sim
       signoff/alyribbonamp.toml sp`` and ``cm`` at the five corners, the benches of the CI run.
   * - S2
     - A code trimmed at -20 C and held at 85 C (or the reverse) may leave 8%.
     - serious
     - The DAC's unit current sums a Vbe/R part and a peaking (PTAT-like) part, both fed from
       resistors, so it moves little with temperature.
     - Trim at one end of the range, then the code held at the other (``records/hold.txt``):
       ss_cold 14.00 mA trimmed at -20 C, 13.55 mA at 85 C; ff_hot 14.17 mA at 85 C, 13.89 mA at -20
       C; tt 14.21 mA at 27 C, 14.15 mA at -20 C. The largest move is -3.2%, so a held code stays
       inside 8% and no re-trim rule is set.
   * - S3
     - A search that changes the bits with alterparam and reset may draw the mismatch anew at every
       bit.
     - serious
     - The search moves the bits with alter on their sources, never reset, and compares a
       mismatch-sensitive node at mid code before and after the search.
     - Every bench that trims prints ``trim_redraw_uv``. In every run recorded here it is
       below 1e-4 uV, against an error threshold of 1 uV.

Third review
------------

One reviewer hunted what breaks at the limits of the ranges, at errors and at mode changes, from
the landed netlists and records. The runs below answer each finding.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and result
   * - T1
     - The 5-bit range was off centre: nominal codes from 10 (ff_hot) to 22 (ss_hot), and the seeds
       reached 26 and 1. A search that ended at a rail printed no figure.
     - serious
     - Five bits kept. The DAC's unit current is the Vgs of a weak-inversion NMOS over an rppd
       plus a PTAT peaking part, so it tracks what the stage needs over process and temperature
       (``notes/bias_dac-trim-range.md``). A search that ends at a rail prints ``trim_rail = 1``
       and its current, and the row judges that current.
     - Nominal codes (``records/trim_nominal.txt``): 16 at tt, 18 at ss_hot, 17 at ss_cold, 14 at
       ff_cold and ff_hot. At the crossings (``records/crossings_trim.txt``): 15 (fast, 85 C, low
       supplies), 17 (slow, -20 C, high supplies), 11 (slow devices with bcs passives) and 22 (fast
       devices with wcs passives); the two passives crossings lie outside 16 +- 3. 200 fixed seeds a
       corner at ss_hot, ss_cold, ff_cold and ff_hot (``records/trim_seeds.txt``): codes 10 to 22,
       none at a rail; at the two supply crossings (``records/trim_seeds_crossings.txt``)
       codes 10 to 22, none at a rail. With the SystemVerilog logic in the cosim bench, Iref far
       below and above the range (0.3 and 2.0 mA at ss_hot and ff_hot, ``records/cosim_cases.txt``)
       ends at code 0 and code 31 with done asserted and no unknown bit.
   * - T2
     - The comparator recovers slowly from overdrive, so a 10 MHz SAR could keep wrong bits.
     - serious
     - A transient comparator bench, and a faster comparator: a tail of sixteen units, a wider
       pair of twice the area, a short mirror and a gain stage PMOS of an eighth of the mirror
       (``notes/isense-comparator-settling.md``). The SAR waits a settling window after each bit.
     - ``records/cmp_settle.txt``, code 31 to 15 and 0 to 16 with Iref 1/4 LSB from balance at the
       final code: cmp is right 95 to 160 ns (ss_hot) after the code step, 2.2 to 3.5 us before the
       change. Over 20 seeds at tt and ss_hot (``records/cmp_settle_seeds.txt``) the worst is 273 ns
       (ss_hot), since each seed's offset moves the residual. The RTL's window, SETTLE_CYCLES = 4
       (400 ns from the code change to the first synchroniser flop), leaves 127 ns over that worst
       seed, and a search takes 30 cycles. In the cosim bench the logic picks the nutmeg search's
       code at every corner (``records/search_match.txt``), and at 1/16 LSB from the edges below
       codes 8 and 24, just after 8 LSB of the opposite sign, it ends on the expected code at every
       corner (``records/cosim_cases.txt``).
   * - T3
     - Capacitance-only extraction drops the bus inductance between the devices and the coil and
       balun ports.
     - serious
     - ``make layout`` prints the length, width and estimated inductance of every RF bus
       (``notes/rc_stage-layout.md``). The stage_buses subcircuit of ``design/passives.sp`` carries
       them outside the extracted stage: 34 pH before the input taps, 35 pH and 23 pH on x1 and x2
       with k 0.55 (a 27 pH loop), 16 pH before the output taps. The coils and baluns were retuned
       with them in place.
     - Drive at ff_hot on the extracted stage with the bus inductances as estimated, halved and
       doubled (``records/bus_inductance.txt``): OP1dB 3.89, 3.73 and 4.31 dBm, AM-PM 0.47, 0.28 and 1.31 deg
       (limit 3 deg), S21 19.7, 20.2 and 19.6 dB. AM-PM keeps more than 1.6 deg of margin with the
       inductance doubled. OP1dB misses the specification's 6 dBm in all three (op1db in
       ``signoff/pending``).
   * - T4
     - Fast devices, 85 C and vcc 1.9 V were not a corner; AM-PM there was estimated at 3.4 to 4 deg.
     - serious
     - The crossing is a corner of the records configuration (``benches/records.toml``), run by
       ``make crossings`` with the other crossings of the ranges.
     - Drive at fast, 85 C, vcc 1.9 V, vdd 1.08 V on the extracted stage
       (``records/drive_crossing.txt``, the final design): OP1dB 7.17 dBm, peak PAE 18.4%, AM-PM
       1.39 deg, lower device Vce peak 0.92 V; the AM-PM is below the review's estimate of 3.4 to 4 deg
       (the record's earlier run, before the output-power work, gave 3.74 dBm and 0.25 deg). sp and
       cm at the six crossings on the extracted stage, the final design
       (``records/crossings_sp.txt``, ``records/crossings_cm.txt``): S21 at least 14.23 dB (slow
       devices with bcs passives), differential K at least 1.42 and delta at most 0.788 (fast devices
       with wcs passives), common-mode K at least 1.47 (ss_cold) and delta at most 0.881 (fast
       devices with wcs passives), S11 at most -12.22 dB (ff_hot_low). Every small-signal row holds at
       every crossing.
   * - T5
     - The replica's collector followed vdd, not x1, and the replica lay away from the stage's heat.
     - serious
     - The replica's 24 emitters (12 a half), each with the stage's ballast, lie in rc_stage's CE
       rows, in groups that share the stage emitters' centroid. In isense, 15 CB-replica devices
       with their bases at vcb hold the replica's collector (rep) near x1's level whatever vdd.
     - 200 fixed seeds at fast, 85 C, vdd 1.08 V and at slow, -20 C, vdd 1.32 V
       (``records/trim_seeds_crossings.txt``): at fast, 85 C, vdd 1.08 V the codes run from
       10 to 18 and Iq after trim has mean 14.00 mA, sigma 2.38%, mean +- 3 sigma 13.00-14.99 mA;
       at slow, -20 C, vdd 1.32 V the codes run from 14 to 22 and Iq has mean 13.98 mA, sigma 1.99%,
       mean +- 3 sigma 13.15-14.82 mA (35 um ballasts). Each equals its corner at the other vdd (ff_hot and ss_cold
       in ``records/trim_seeds.txt``) to within 0.001 mA, so vdd no longer moves the ratio. The stage's 32 CE emitters 0.5 K
       warmer (``records/trim_warm_stage.txt``): Iq after trim rises by 0.72% at tt, 0.57% at
       ss_cold, 1.09% at ff_cold and 0.85% at ff_hot (35 um ballasts), with the codes unchanged. The error budget from these measured
       terms is below.
   * - T6
     - The project's copy of the lock lacked the rows bias_loop_pm and startup_iq.
     - minor
     - The lock was copied again, and both rows have their benches (``loop``, ``startup``).
     - ``signoff lock`` in the working tree beside the shared lock: LOCK PASS (a clean clone has
       no lock beside it, where the check is not applicable). In the CI run (``.ci/run`` on a clean
       clone of c2c50ca), loop at every corner: phase margin 63.8 deg (ff_cold) to 73.5 deg (ss_hot),
       one unity-gain crossing each, bias_dac schematic; startup at every corner, both supply orders,
       10 ns and 10 us ramps: 13.10 mA (ss_hot) to 15.09 mA (ff_hot), rc_stage extracted and the bias
       blocks schematic, every case of a corner equal to the trim bench's untrimmed current at code
       16.

Quiescent current budget from the measured terms
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan's budget summed assumed terms. The terms below are measured, each in the run named.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - term
     - value
     - run
   * - mean of Iq after trim, no mismatch
     - 13.87 (ff_cold) to 14.18 mA (tt), -0.9% to +1.3%
     - ``records/trim_nominal.txt``
   * - stage-to-replica ratio, one sigma
     - 1.61% (ss_hot) to 2.26% (ff_cold)
     - ``records/trim_seeds.txt``
   * - comparator trip error, one sigma
     - 0.077 to 0.086 LSB (about 0.25% of Iq). The 200-seed records below were run again with the
       faster comparator.
     - ``records/cmp_offset.txt``
   * - quantisation: one LSB is 3.2% of code 16, and the search leaves up to one LSB
     - uniform over one LSB, sigma about 0.9%
     - ``records/dac_sweep.txt``
   * - Iq after trim with all of the above, one sigma
     - 1.76% (ss_hot) to 2.49% (ff_cold)
     - ``records/trim_seeds.txt``
   * - mean +- 3 sigma of Iq after trim, 200 seeds
     - ff_cold 12.96-15.04, ff_hot 13.00-14.99, ss_cold 13.15-14.82, ss_hot 13.26-14.74 mA;
       fast, 85 C, vdd 1.08 V 13.00-14.99 and slow, -20 C, vdd 1.32 V 13.15-14.82 mA
     - ``records/trim_seeds.txt``, ``records/trim_seeds_crossings.txt``
   * - stage 0.5 K warmer than the replica (not in the seed runs)
     - +0.57% (ss_cold) to +1.09% (ff_cold)
     - ``records/trim_warm_stage.txt``

Every mean +- 3 sigma lies inside the specification's 12.88-15.12 mA (the ballasts at 35 um, the
records of both seed runs and of the warm stage made again with them). Adding the warm-stage term
at ff_cold (+1.09% of the mean, about 0.15 mA) takes the upper end to about 15.20 mA, outside by
about 0.08 mA, and the 0.85% at ff_hot takes its upper end to about 15.11 mA, so the budget does not
close with the thermal term and stays listed in ``signoff/pending``. The largest term is the
stage-to-replica ratio at the fast corners, and the warm-stage term is largest at ff_cold, where
the same 0.5 K is the largest share of VT.

Fourth review, after the stage was drawn
----------------------------------------

The drawn and extracted stage missed the output P1dB (2.25 to 4.03 dBm) and the peak PAE (13.7% at
ss_hot). Saved currents showed the cause: the x1 damping capacitors sat near series resonance with
the coil path, so the CB carried 2.4 times the CE's fundamental and cut off first. One reviewer,
given the specification, the revised plan and those figures, hunted faults in the fix by reading
and hand arithmetic. The figures below come from the runs named, on the extracted stage.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and result
   * - U1
     - A resistor at a balun's centre tap lies outside the two-port that the cm bench measures, so
       it cannot move the common-mode K.
     - serious
     - The common-mode damping stays inside ``alyribbonamp_core``: the x1 network (200 fF a side to a
       2 ohm midpoint) and the port networks, whose legs were moved (4.5 kohm at the output, 1 kohm
       at the input) to take less of the collector power.
     - cm bench at every corner (``signoff sim signoff/alyribbonamp.toml cm``, commit 2c773c0, and the
       CI run of d1e3180): least
       common-mode K 1.48 (ff_cold, 6 GHz) to 2.06 (ss_hot), delta at most 0.852. Without the x1
       network it falls to -6.03 at ff_cold (``records/cm_loop.txt``). The planted fault
       x1_damping_return_open (the midpoint resistor's return left open) takes it to -5.66 and fails
       the k_cm row.
   * - U2
     - Decoupling b2a to b2b across the pair adds about 100 pH a side.
     - serious
     - Not used. The CB base return was tried shorter, split and with series resistance instead.
     - ``records/cm_candidates.txt``: none of these lifts the common-mode K above 1 without the x1
       network (at best -1.87 with 20 ohm in each return).
   * - U3
     - The ratio window of 0.9 to 1.3 cannot be reached by moving the damping or shortening x1.
     - serious
     - A 220 pH inductor across x1a and x1b resonates x1's differential capacitance, the damping
       capacitors' among it, and carries no common-mode current.
     - ``records/stage_currents.txt`` on the final design: CB/CE ratio 1.053 to 1.071 at tt and
       1.153 to 1.159 at ss_hot over the whole sweep, so it moves by less than 0.2 dB. The stage
       current rises 14.7% by the 1 dB point at tt and 4.7% at ss_hot, where the stage compresses
       softly from the first drive point on and the target of 10% is not met. The same record on
       the landed design (commit 303dea2) gave a ratio of 2.39 falling to 2.00 at tt.
   * - U4
     - Replica emitters at the row ends would run about 0.5 K cooler than the stage.
     - serious
     - The replica stays interleaved. The cell was not redrawn.
     - The 200-seed and warm-stage records stand as made on this drawing; they were not run again.
   * - U5
     - A load picked for the output P1dB at ss_hot can break AM-PM at ff_hot and leave the CB
       below its knee.
     - serious
     - The load comes from the load-pull record at ss_hot, ff_hot and the fast, 85 C, vcc 1.9 V
       crossing. The output balun was retuned (70 pH primary halves, 55 pH secondary, k 0.85, k3
       0.6, 122 fF) to 115 + j80 ohm at ss_hot and 53 + j79 ohm at ff_hot with 74% of the port's power
       reaching 50 ohm.
     - ``records/load_pull.txt`` (four loads a corner): at ss_hot 6.76 to 7.73 dBm into the ideal
       load, the most at 60 + j135 ohm at the ports, with the least CB Vce at the 1 dB point 0.26 to
       0.45 V; at ff_hot and the crossing AM-PM at most 0.79 deg, and the CB keeps 0.47 to 0.60 V
       only at the least inductive load (38 + j87 ohm), 0.20 to 0.34 V at the others. Drive bench at
       every corner (commit 2c773c0): AM-PM at most
       0.66 deg (ff_hot), lower Vce peak at most 1.31 V (ff_cold), output P1dB 5.15 dBm (ss_hot) to
       6.35 dBm (ff_hot), so op1db stays open at ss_hot and ss_cold.
   * - U6
     - The eight CB decoupling caps share one 23 pH return, so the base resonates near 19 GHz, not
       66 GHz.
     - minor
     - R8's row is corrected. The return is a candidate source of the common-mode loop.
     - ``records/cm_candidates.txt``: shortening the return lowers the common-mode K, so it is not
       the source.
   * - U7
     - The x1 network's differential branch is 0.06 - j28.4 ohm, not 4.06 - j28.4 ohm.
     - minor
     - Figures corrected in the plan.
     - None needed.
   * - U8
     - A 32-device replica adds about 8 mW to 57.0 mW at tt, past 60 mW.
     - minor
     - The lever was removed. The replica keeps 24 emitters.
     - Trim bench at tt in the CI run of d1e3180: pq_total 56.96 mW.


Fifth review, output power at every corner
------------------------------------------

The landed core missed the output P1dB at ss_hot (5.15 dBm) and ss_cold (5.87 dBm). One reviewer,
given the specification, the revised plan and the landed netlists and records, hunted faults in the
plan's budgets by reading and hand arithmetic (V1-V8). V9 and V10 come from reading the
stage-currents and load-pull records, and V11 and the ballast run in V10 from cm and drive runs on
copies of the landed design. The covering runs are on the extracted stage unless a row names the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and result
   * - V1
     - A centre-tapped coil across the output ports is seen by the differential mode with its Q-12
       loss (about 14% at 1.2 nH), and one large enough to be cheap self-resonates in band.
     - serious
     - No coil across the output ports. The common-mode damping moved to the CB bases' shared
       return, and damping_out keeps only 25 fF a side.
     - cm at every corner (below, V11); the output balun's AC bench and the load-pull on the
       result (V9).
   * - V2
     - The landed output balun's primary taken whole coupled 0.95 to its secondary, with a
       differential Q of 15.6, so its 74% would not survive drawing.
     - serious
     - Both baluns on the drawable model: the output primary's halves couple 0.805 each (0.90
       whole) with 0.6 between them, the input secondary's halves 0.75 each (0.90 whole), and every
       winding has Q 12 on its whole differential inductance. The landed balun on that model passed
       66% (AC runs of the passives alone, five corners).
     - ``make records/balun_out.txt``: AC runs at the five corners: 71.2% at ss_hot and ss_cold and
       69.5-70.4% at the others, with 59.5 + j137 ohm presented at ss_hot with damping_out across
       the ports, 2.7 points below the two-coil bound there (74.3%). The input balun's S11 is in V7.
   * - V3
     - An inductance across x1 sized at tt leaves ss_hot's CB/CE ratio at 1.22-1.32.
     - serious
     - No inductance across x1 was resized; the x1 network and its 220 pH stay.
     - Stage-currents record at all five corners: small-signal CB/CE ratio 0.94 (ff_cold,
       ff_hot) to 1.15 (ss_hot). ff_hot was run again with the 200 ps amplitude step, after the
       50 ps step stopped its first run on a time step.
   * - V4
     - A centre-tapped coil across x1 needs about 130 um of lead a side.
     - serious
     - No replacement was drawn, so the x1 network stays.
     - None run.
   * - V5
     - ss_cold has less CB headroom than ss_hot (x2 0.738 V against 0.694 V, the CE's base-collector
       junction 0.154 V forward at DC).
     - serious
     - The load was checked at ss_cold as well as ss_hot. The x2 window gives way to the CE's
       largest Vbc at OP1dB and the lower Vce peak at most 1.4 V. The CB feed's 1 kohm lowers x2 by
       about 28 mV at every corner.
     - Stage-currents record: the CE's largest Vbc at OP1dB is 0.45 V (ss_hot) to 0.52 V (ss_cold,
       ff_cold), and x2 sits at 0.631-0.805 V at DC. ``records/x2_headroom.txt``: with x2 0.1 and
       0.2 V lower at ss_hot, ss_cold, ff_cold and ff_hot, OP1dB rises by 0.29-0.41 dB (ss_hot),
       0.32-0.55 dB (ss_cold), 0.25-0.35 dB (ff_cold) and 0.08-0.12 dB (ff_hot), with the CE's largest
       Vbc at OP1dB up to 0.55-0.67 V and its least Vce 0.27 V or more. The lower bound on x2 thus
       lies below today's x2 less 0.2 V (lower not run); the lower Vce peak, 1.05 V at worst, leaves
       about 0.35 V above today's x2 (an estimate). cb_bias was not moved to take the gain.
   * - V6
     - The x1 tank's own loss at ss_hot's OP1dB is about 0.1 dB, not 0.4-0.8 dB.
     - minor
     - Not counted in the chain.
     - None needed.
   * - V7
     - A change at the inputs or x1 without retuning balun_in can lose the S11 stretch row.
     - minor
     - damping_in's legs fell to 100 ohm, and balun_in's primary went from 2.2 nH to 1.8 nH.
     - sp at every corner: -12.1 dB (ff_hot) to -23.3 dB (ss_cold) on a copy of commit 6363e1e; -8.9
       to -9.6 dB at the fast corners before the primary changed.
   * - V8
     - A 10 ohm tap changes the 2f0 common-mode load at x1.
     - minor
     - No tap was added at x1.
     - The stage-currents record prints the 2f0 current into each damping network.
   * - V9
     - damping_out's 100 fF behind 95 pH is seen as about 142 fF a side, so the balun had to present
       about 8 + j52 ohm, where a two-coil transformer passes at most 50-55%.
     - serious
     - damping_out at 25 fF a side (about 27-30 fF a side at 28 GHz, 12-15 fF differential) with
       9 kohm legs; the output balun presents the ss_hot optimum.
     - ``make records/load_pull.txt``: 8.12 dBm (ss_hot) and 8.40 dBm (ss_cold) into 58 + j135 ohm
       at the core's ports. The balun presents 59.5 + j137 ohm there at 71.2%, and the
       stage-currents record gives 6.39 dBm (ss_hot) and 6.65 dBm (ss_cold) at 50 ohm.
   * - V10
     - The slow corners compress early, with the stage current up only 4.7% by OP1dB at ss_hot.
     - serious
     - Measured: beta at the corner (293 at ss_hot against 741 at tt) makes the same ballast drop
       42.5 mV against 15.4 mV, and the ballast takes back about 3/4 of the class-AB rise. vbce
       moves by under 1 mV. Every stage, replica and mirror-diode ballast went from 50 um to 35 um (about
       26 to 18 kohm), the shortest that holds ff_cold's 200-seed window.
     - Drive on copies, extracted: +0.50 dB at tt and +0.35 dB at ss_hot. Trim at ff_cold, 200
       seeds, schematic: mean +- 3 sigma 12.93-15.10 mA; the 200-seed record at all four corners
       made again since (``records/trim_seeds.txt``): 12.96-15.04 mA at ff_cold, the widest. The stage-currents record on the final design: the stage current
       rises 4.6% by OP1dB at ss_hot and 5.5% at ss_cold, 12.2% at tt.
   * - V11
     - Without damping_out's capacitors the output pair is active in the common mode (K -1.04 to
       -1.24 at 25.5-28 GHz).
     - serious
     - ``notes/rc_stage-output-cm-loop.md`` names the loop: the CB collectors are negative through
       Cbc while the base return is inductive against a capacitive emitter source. The two CB
       returns now meet at one node taken to ground through 1 pF, vcb feeds the bases through
       1 kohm, damping_in's legs are 100 ohm, and a 5 ohm resistor across the two returns damps the
       differential mode that damping_out's capacitors used to cover.
     - cm at every corner: 1.38 (ff_cold) to 1.70 (ss_hot), differential K port to port 1.52 or more
       (copy of commit 6363e1e). ``make records/cm_loop_out.txt`` (ff_cold and ss_hot, on
       600fbe2, and again on the final design: without damping_out's capacitors 0.70 and 0.91, no
       port above 1). Planted fault cb_return_open (the shared node's capacitor left open) fails k_cm.
