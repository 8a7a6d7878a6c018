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
     - RESULT_R1
   * - R2
     - The Iq error budget summed to 8.5% before the area term.
     - serious
     - Budget rebuilt on the kit's numbers (7.3% worst plus root sum).
     - RESULT_R2
   * - R3
     - PMOS DAC sources on a 1.08 V vdd leave saturation at high codes at ss_cold, so the search
       ends at 31 at a low bias.
     - serious
     - The DAC current is folded through an sg13_hv PMOS mirror on vcc into the ballasted diode.
       In the design the DAC's NMOS sources also sit on vcc (vdd only switches their gates). A
       search that ends at a rail prints an error and no figure.
     - RESULT_R3
   * - R4
     - With a fixed LSB the half-LSB offset is not half an LSB once the unit current spreads.
     - minor
     - Budgeted as 2% worst.
     - RESULT_R4
   * - R5
     - At vcc 1.9 V class A at 7 mA a side gives about 5.7 dBm, below 6 dBm.
     - serious
     - Class AB with a 120-130 ohm differential load, output balun k of 0.8, PAE on the collector
       power with the all-supply figure beside it.
     - RESULT_R5
   * - R6
     - vcb = 0.8 vcc moves x2 by 0.29 V over corners: Q1 saturates at ss_cold, Vce nears 1.5 V at
       ff_hot.
     - serious
     - cb_bias is a Vbe multiplier (1.8 Vbe of a device at the stage's density) under a small
       share of vcc, so that the low vcc and high Vbe of the slow corners offset each other.
     - RESULT_R6
   * - R7
     - The 5T OTA balances at vdd - Vsg while an inverter trips near vdd/2: offset, and a band
       where cmp is neither 0 nor 1.
     - minor
     - A PMOS common-source stage matched to the mirror, then two inverters.
     - RESULT_R7
   * - R8
     - One 2 pF cap at the CB bases self-resonates near 30 GHz with its feed.
     - minor
     - Eight 385 fF cap_cmim a CB base, each with 15 pH of feed, self-resonant near 66 GHz.
     - RESULT_R8
   * - R9
     - The flow bench printed figures that no locked row reads.
     - minor
     - The flow bench will print violations.
     - Not built yet: the flow is listed in signoff/pending.
   * - R10
     - Measurement faults against spec rows would rerun the drive sweep at every corner.
     - minor
     - The measurement faults run the measurement's pytest files.
     - RESULT_R10
   * - R11
     - A ballast scaled by the count of emitters it feeds does not degenerate like the stage's
       separate ballasts, so the stage-to-replica ratio moves with the ballast drop.
     - serious
     - One ballast size for every instance of the stage, the replica and the mirror diode; a test
       compares the three files.
     - RESULT_R11
   * - R12
     - The replica's collector sits higher than the stage's, so Early effect and self-heating give a
       systematic ratio error.
     - serious
     - The mean is cancelled through the Rs'/Rs ratio (8.18) with the half-LSB offset.
     - RESULT_R12
   * - R13
     - At ff_hot the inverter's threshold sits far from the OTA's balance, so cmp sticks over a band
       of about 1 LSB.
     - serious
     - As R7.
     - RESULT_R13
   * - R14
     - A 100 ohm load clips at 1.9 V, and a 300 pH interstage coil adds to the lower Vce.
     - serious
     - Load 120-130 ohm, L_dm 110 pH.
     - RESULT_R14
   * - R15
     - Eight points 3 dB apart can straddle OP1dB - 3 dB and miss the largest AM-PM.
     - serious
     - One reference point and seven 1.5 dB apart, AM-PM interpolated at OP1dB - 3 dB.
     - RESULT_R15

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
     - RESULT_S1
   * - S2
     - A code trimmed at -20 C and held at 85 C (or the reverse) may leave 8%.
     - serious
     - The DAC's unit current sums a Vbe/R part and a peaking (PTAT-like) part, both fed from
       resistors, so it moves little with temperature.
     - RESULT_S2
   * - S3
     - A search that changes the bits with alterparam and reset may draw the mismatch anew at every
       bit.
     - serious
     - The search moves the bits with alter on their sources, never reset, and compares a
       mismatch-sensitive node at mid code before and after the search.
     - RESULT_S3
