Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
Each row below is a failing case they showed, what was changed, and the test or run that covers
it. Results name the run that made them. All figures are from the schematic (no block is drawn
yet) unless a row says otherwise.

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
     - Trim bench, 20 fixed seeds at tt and at ss_cold (``records/trim_seeds.txt``): Iq after
       trim 13.45-14.97 mA at tt and 13.72-15.05 mA at ss_cold, stage-to-replica ratio sigma 2.2% and
       2.1% of its mean. The iq_trim row in CI (20 seeds at every corner) holds at 12.98-15.05 mA.
       Note that the ballast was later cut to 26 kohm (DC degeneration about 1.4) for the class-AB
       rise (R5), which doubles this term against the plan.
   * - R2
     - The Iq error budget summed to 8.5% before the area term.
     - serious
     - Budget rebuilt on the kit's numbers (7.3% worst plus root sum).
     - Still open on paper. With the degeneration near 1.4 the area term alone is about 6.6% (3
       sigma, from the seed runs above), so the budget no longer closes by hand. The 100 fixed samples
       of the iq_trim row all hold, with 0.1 mA to spare at ff_cold.
   * - R3
     - PMOS DAC sources on a 1.08 V vdd leave saturation at high codes at ss_cold, so the search
       ends at 31 at a low bias.
     - serious
     - The DAC current is folded through an sg13_hv PMOS mirror on vcc into the ballasted diode.
       In the design the DAC's NMOS sources also sit on vcc (vdd only switches their gates). A
       search that ends at a rail prints an error and no figure.
     - DAC sweep at every corner (``records/dac_sweep.txt``): monotonic, DNL at most 0.012 LSB,
       least saturation margin 0.13 V (ff_hot) in the DAC and 0.21 V (ss_cold) in the fold. Codes 0 and
       31 give 7.7-9.95 mA and 16.8-21.7 mA of stage current, so 14 mA is inside the range at every
       corner. Iref of 0.3 and 2.0 mA at ss_cold and ff_hot (``records/trim_rails.txt``): every search
       ends at a rail, prints its error and no figure.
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
     - Drive at ss_hot, ss_cold and ff_hot (``records/drive_corners.txt``): OP1dB 6.37, 7.24 and
       9.89 dBm, peak PAE 25.0, 25.8 and 27.6% (all-supply 17.4, 18.3 and 19.5%). The stage current
       rises from about 14 mA to 15.0-17.9 mA at OP1dB. At OP1dB the upper devices keep about 0.42 V of
       Vce at ss_hot, 0.3 V at ss_cold and 0.2 V at ff_hot, and 0.13-0.21 V at the sweep's top point. This run took three attempts, kept in ``notes/rc_stage-compression.md``.
   * - R6
     - vcb = 0.8 vcc moves x2 by 0.29 V over corners: Q1 saturates at ss_cold, Vce nears 1.5 V at
       ff_hot.
     - serious
     - cb_bias is a Vbe multiplier (1.8 Vbe of a device at the stage's density) under a small
       share of vcc, so that the low vcc and high Vbe of the slow corners offset each other.
     - Operating point after trim at every corner (``records/bias_point.txt``): x2 from 0.703 V
       (ss_hot) to 0.796 V (ff_cold), inside 0.75 +- 0.05 V with 3 to 4 mV to spare. Q1's Vbc from
       0.011 V (ff_hot) to 0.159 V (ss_cold). Q1's Vbc under drive is not printed yet.
   * - R7
     - The 5T OTA balances at vdd - Vsg while an inverter trips near vdd/2: offset, and a band
       where cmp is neither 0 nor 1.
     - minor
     - A PMOS common-source stage matched to the mirror, then two inverters.
     - Comparator trip over +-3 LSB of Iref at every corner (``records/cmp_trip.txt``): the trip
       lies within 0.0025 LSB of balance (the sweep's step) and cmp reaches 5 uV and vdd. OTA offset over
       20 fixed seeds at tt (``records/cmp_offset.txt``): sigma 0.79 mV, 3 sigma 2.4 mV. The cosim case
       (Iref 1/16 LSB from a code edge) waits for the SystemVerilog SAR.
   * - R8
     - One 2 pF cap at the CB bases self-resonates near 30 GHz with its feed.
     - minor
     - Eight 385 fF cap_cmim a CB base, each with 15 pH of feed, self-resonant near 66 GHz.
     - Designed by hand (resonance near 66 GHz, about 1.1 ohm at 28 GHz), not simulated on its
       own. The sp and cm benches carry the 15 pH feeds: CM K at least 1.95 and DM K (balun to balun) at least 6.08, both at
       ff_cold, in the CI run.
   * - R9
     - The flow bench printed figures that no locked row reads.
     - minor
     - The flow bench will print violations.
     - Not built yet: the flow is listed in signoff/pending.
   * - R10
     - Measurement faults against spec rows would rerun the drive sweep at every corner.
     - minor
     - The measurement faults run the measurement's pytest files.
     - The two measurement faults run the pytest files and take 4 s in CI.
   * - R11
     - A ballast scaled by the count of emitters it feeds does not degenerate like the stage's
       separate ballasts, so the stage-to-replica ratio moves with the ballast drop.
     - serious
     - One ballast size for every instance of the stage, the replica and the mirror diode. A test
       compares the three files.
     - Trim with mismatch off at ss_hot and ss_cold with the ballast at half, once and 1.5 times
       the design (``records/ballast.txt``): the ratio moves by 0.46% at both corners.
   * - R12
     - The replica's collector sits higher than the stage's, so Early effect and self-heating give a
       systematic ratio error.
     - serious
     - The mean is cancelled through the Rs'/Rs ratio (8.18) with the half-LSB offset.
     - Trim with mismatch off at every corner (``records/trim_nominal.txt``): ratio 1.921
       (ff_cold) to 1.983 (ss_hot), Iq after trim 13.74-14.15 mA. The fast corners sit 2 to 3% below
       the slow ones.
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
     - Drive at ss_cold and ff_hot (``records/drive_corners.txt``): OP1dB 7.24 and 9.89 dBm, lower
       device Vce peak 1.05 and 1.13 V. The highest over the corners in the CI run is 1.15 V (ff_cold).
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
     - Fixed in the netlist. No extracted run exists yet (rc_stage is not drawn), so the case
       is shown only on the schematic, where the sp and cm benches already carry the 15 pH.
   * - S2
     - A code trimmed at -20 C and held at 85 C (or the reverse) may leave 8%.
     - serious
     - The DAC's unit current sums a Vbe/R part and a peaking (PTAT-like) part, both fed from
       resistors, so it moves little with temperature.
     - Trim at one end of the range, then the code held at the other (``records/hold.txt``):
       ss_cold 13.94 mA trimmed at -20 C, 13.86 mA at 85 C; ff_hot 13.80 mA at 85 C, 13.37 mA at -20
       C; tt 13.74 mA at 27 C, 13.58 mA at -20 C. The largest move is -3.1%, so a held code stays
       inside 8% and no re-trim rule is set.
   * - S3
     - A search that changes the bits with alterparam and reset may draw the mismatch anew at every
       bit.
     - serious
     - The search moves the bits with alter on their sources, never reset, and compares a
       mismatch-sensitive node at mid code before and after the search.
     - Every bench that trims prints ``trim_redraw_uv``. In every run recorded here it is
       below 1e-4 uV, against an error threshold of 1 uV.
