# alyribbonamp

alyribbonamp is a 28 GHz differential cascode power amplifier on IHP SG13G2, hard IP for the
transmit path of a 28 GHz IoT radio. Each half has sixteen npn13G2 common-emitter devices under ten
common-base devices on a 2.0 V supply. The interstage coils of the two halves cross and couple (the
ribbon cell), so that their mutual inductance restores the impedance that the lower devices'
output capacitance takes (on the final design the coupling does not flatten AM-PM further; the
datasheet gives the record). Lumped baluns match both ends to 50 ohm. A 14 mA
quiescent current is set by a 5-bit bias DAC that a successive-approximation logic block
(SystemVerilog) trims against a reference current after power-up. The code then holds and does not
follow temperature or supply (at code 16 the current is 13.53 mA at ss_cold and 13.10 mA at ss_hot,
row iq_pretrim of the CI run in the table below), so a new start retrims after either has moved.
`doc/datasheet.md` describes the design, its ports, the trim and every figure.

```
                                                                vccpa (centre tap, 2.0 V)
  rfin  +----------+ inp  +---------------------------------+ outp +-----------+  rfout
 50 ohm-| balun_in |------| rc_stage  CE: 16 x Nx1 a half   |------| balun_out |- 50 ohm
        |          |------|           CB: 10 x Nx1 a half   |------|           |
        +----------+ inn  |  replica: 12 x Nx1 a half (rep) | outn +-----------+
                          +--+------+---x1a x1b x2a x2b--+--+
                             | vbce |   ribbon_coils     | vcb    (gcba, gcbb: joined, 1 pF to gnd)
          +----------+       |      |   (crossed, k)     |   +---------+
     +--->| bias_dac |-------+      rep                  +---| cb_bias |
     |    +----------+       vbce   |                        +---------+
     | d4..d0                       v
  +--+-------+   cmp   +--------------------------------------------+
  | sar_trim |<--------| isense: CB replicas, Rs, Rs', comparator    |<--- iref (0.875 mA)
  +----------+         +--------------------------------------------+
   clk rst_n start done
```

| block | file | what it holds |
|---|---|---|
| rc_stage | `cells/rc_stage.sp`, drawn by `layout/rc_stage.py` | 2 x 16 ballasted CE devices, 2 x 12 replica emitters in the same rows, 2 x 10 CB devices with split base decoupling |
| ribbon_coils, stage_buses, damping_in, damping_out, balun_in, balun_out | `design/passives.sp` | coupled lumped coils (Q 12 at 28 GHz) with x1 common-mode damping and an x1 tuning inductor, the drawn buses' estimated inductance, common-mode damping at the ports, baluns |
| bias_dac | `cells/bias_dac.sp` | weak-inversion unit current with PTAT peaking, 5-bit DAC, fold to vcc, ballasted mirror diode that sets vbce |
| cb_bias | `cells/cb_bias.sp` | Vbe multiplier divider for the CB bases |
| isense | `cells/isense.sp` | CB replicas that hold rep at x1's level, Rs and Rs', comparator |
| top level | `design/alyribbonamp.sp` | `alyribbonamp` and the part between the baluns, `alyribbonamp_core` |
| sar_trim | `rtl/sar_trim.sv`, routed by `flow/run.sh` | SystemVerilog SAR of the trim on vdd: MSB first, two-flop synchroniser on cmp, a settling window of `SETTLE_CYCLES` periods (`notes/sar_trim.md`) |
| AM-AM/AM-PM model | `alyribbonamp/model.py`, fitted by `benches/model.py` | memoryless Rapp AM-AM with a Saleh-type AM-PM, fitted at each corner to the extracted stage's own drive sweep; small-signal gain, Pout and phase against Pin, two-tone IMD3 |

![rc_stage layout](doc/rc_stage_layout.png)

The stage as drawn (`make layout`, 2 x 16 CE devices in two mirrored rows with the replica spread
through them, CB devices and their decoupling above). DRC, LVS and the capacitance extraction run in
`signoff run signoff/rc_stage.toml`; `notes/rc_stage-layout.md` gives the floorplan and the bus table.

## Results

The table is made by `make tables` from the `values.csv` of `signoff run signoff/alyribbonamp.toml`
(the run that `make check` and CI make), on the commit named in its first line. A cell gives the
value at that corner, or the least and greatest value with the count of runs where the row has
mismatch seeds. The netlist column says what each figure was simulated on: rc_stage extracted
(capacitance only, with the bus inductances in the lumped passives) for every RF row, the schematic
of the bias blocks for the DC rows, the AM-AM/AM-PM model (fitted per corner to the extracted
stage) for model_gain and imd3, the RTL in Icarus for sar_logic and the routed logic for the flow
rows. `doc/datasheet.md` carries the same table with the design around it.

<!-- electrical table: made by make tables (python3 -m alyribbonamp.datasheet) from the CI run (.ci/run on a clean clone with an empty HOME) of commit 46995f3 -->
Figures from the CI run (.ci/run on a clean clone with an empty HOME) of commit 46995f3.

| row | limit | unit | tt | ss_hot | ss_cold | ff_cold | ff_hot | status | netlist |
|---|---|---|---|---|---|---|---|---|---|
| gain_28g_tt | ≥ 6 | dB | 17.16 |  |  |  |  | met | rc_stage extracted, others schematic |
| op1db_tt | ≥ 6 | dBm | 7.268 |  |  |  |  | met | rc_stage extracted, others schematic |
| gain_28g | ≥ 6 | dB | 17.16 | 16.17 | 18.32 | 17.82 | 15.33 | met | rc_stage extracted, others schematic |
| op1db | ≥ 6 | dBm | 7.268 | 6.39 | 6.652 | 7.877 | 8.095 | met | rc_stage extracted, others schematic |
| pae_peak | ≥ 15 | % | 21.57 | 22.6 | 23.99 | 19.08 | 18.51 | met | rc_stage extracted, others schematic |
| ampm | ≤ 3 | deg | 0.8215 | 1.724 | 0.9921 | 0.5094 | 1.439 | met | rc_stage extracted, others schematic |
| vce_lower_peak | ≤ 1.5 | V | 0.9428 | 0.8129 | 0.8674 | 1.046 | 1.029 | met | rc_stage extracted, others schematic |
| k_dm | ≥ 1 |  | 1.969 | 2.734 | 2.334 | 1.524 | 1.655 | met | rc_stage extracted, others schematic |
| delta_dm | ≤ 1 |  | 0.7789 | 0.7753 | 0.7826 | 0.7811 | 0.7743 | met | rc_stage extracted, others schematic |
| k_cm | ≥ 1 |  | 1.535 | 1.702 | 1.468 | 1.38 | 1.676 | met | rc_stage extracted, others schematic |
| delta_cm | ≤ 1 |  | 0.841 | 0.8211 | 0.8438 | 0.8435 | 0.8346 | met | rc_stage extracted, others schematic |
| iq_trim | ≥ 12.88 and ≤ 15.12 | mA | 13.46 to 14.39 (20) | 13.22 to 14.44 (20) | 13.41 to 14.57 (20) | 13.2 to 14.5 (20) | 13.23 to 14.43 (20) | met | rc_stage extracted, others schematic |
| iq_pretrim | reported | mA | 14.18 | 13.1 | 13.53 | 14.8 | 15.09 | reported | rc_stage extracted, others schematic |
| pq_total | ≤ 60 | mW | 56.89 |  |  |  |  | met | rc_stage extracted, others schematic |
| bias_loop_pm | ≥ 45 | deg | 68.94 | 73.54 | 70.29 | 63.83 | 67.96 | met | bias_dac schematic |
| startup_iq | ≥ 10.5 and ≤ 17.5 | mA | 14.18 | 13.1 | 13.53 | 14.8 | 15.09 | met | rc_stage extracted, others schematic |
| model_gain | ≤ 0.5 | dB | 0.06434 | 0.0581 | 0.02907 | 0.07621 | 0.07576 | met | model fitted to the extracted stage |
| sar_logic | ≤ 0 |  | 0 |  |  |  |  | met | RTL in Icarus |
| flow_setup | ≥ 0 | ns | 78.61 |  |  |  |  | met | routed logic |
| flow_hold | ≥ 0 | ns | 0.1359 |  |  |  |  | met | routed logic |
| flow_violations | ≤ 0 |  | 0 |  |  |  |  | met | routed logic |
| sar_cosim | ≥ 12.88 and ≤ 15.12 | mA | 14.18 | 13.91 | 13.95 | 13.87 | 14.15 | met | rc_stage extracted, others schematic |
| imd3 | ≤ -30 (stretch) | dBc | -30.64 | -28.19 | -29.3 | -29.59 | -30.63 | stretch, missed | model fitted to the extracted stage |
| s11 | ≤ -10 (stretch) | dB | -17.01 | -19.16 | -23.3 | -12.5 | -12.08 | stretch, met | rc_stage extracted, others schematic |
<!-- end of electrical table -->

pae_peak counts the stage's collector supply (vccpa) alone, as the specification's row defines it,
and is the largest of the drive bench's eight points, which end 3 dB past the estimated input
P1dB, so it is a lower bound on the largest PAE over drive. On every supply (vccpa, vcc with the
replica and the reference current, and vdd) it is 9.88% (ff_hot) to 11.31% (ss_cold)
(pae_total_pct of the drive bench in the same run, on the extracted stage).

rc_stage is clean in DRC and LVS in `signoff run signoff/rc_stage.toml`, and its layout fault (a
replica ballast drawn short) is caught by LVS. Every item not met stands in `signoff/pending` with
its reason, so the run ends in `SIGNOFF OPEN`. On the extracted stage the output P1dB is met at every
corner, after the attempts kept in `notes/rc_stage-extracted-retune.md`. The long runs behind the design review
(`doc/design_review.rst`) are kept in `records/`, each naming the make target that made it. The
plots in `doc/` are made by `make plots` from the same runs as the table.

## Use

On a fresh machine with the tools below, the main job and the tests are:

```
python3 -m pip install -r requirements.txt && make
python3 -m pip install -r requirements.txt && make test
```

`make` draws rc_stage (`build/rc_stage.gds`, never committed, and `doc/rc_stage_layout.png`), then
simulates the amplifier at the typical corner with the stage extracted (S-parameters and the drive
sweep, about 20 minutes) and prints its figures. `make test` runs the Python tests. `make check` runs
the tests and `signoff run` on every configuration in `signoff/`. `make records` reruns the long
sweeps whose results are kept in `records/`, and `make crossings` the runs at the crossings of the
ranges; `JOBS="-j 4"` sets their cores. `make logic` runs the SAR's testbench in Icarus, and
`make flow` routes the SAR with OpenROAD and checks it with the kit's KLayout DRC (a few minutes,
`NUM_CORES` cores, 2 by default). After `make check`, `make plots` redraws the PNG files in `doc/`
and `make tables` rewrites the electrical tables of this page and of `doc/datasheet.md` from its
runs (`RUNS=` names another run's folder, `RUN_NAME=` the run). `make touchstone` writes the
S-parameters of every corner to `build/touchstone/` (never committed). `.ci/run` installs what it
needs and runs `make check`, then prints `signoff/pending`.

The project needs these tools on the machine:

- `signoff`, the project's sign-off command. It simulates the benches at every corner of the
  specification and judges each row; for a drawn cell it runs DRC, LVS and the extraction.
  Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
  failed is listed in `signoff/pending`.
- ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`; KLayout, Magic and Netgen for the layout.
- Python 3 with numpy, scipy, scikit-rf, pytest and matplotlib (`requirements.txt`).
- For the logic: Icarus Verilog (iverilog, vvp), Yosys with its slang front end, OpenROAD and the
  OpenROAD flow scripts under `$FLOW_HOME` with the ihp-sg13g2 platform, and `$PYTHON_EXE`, a
  Python with the klayout module for the kit's DRC.

## Layout of the repository

`cells/` leaf blocks, `layout/` the drawing script of rc_stage, `design/` top level and passives,
`rtl/` the SAR logic, `tb/` its testbench, `flow/` its OpenROAD flow,
`benches/` ngspice decks, `alyribbonamp/` the measurements, the AM-AM/AM-PM model and the plot and
table generators (Python), `signoff/` the sign-off
configurations and the pending list, `tests/` pytest with its planted faults, `records/` results
of runs too long for CI, `doc/` the datasheet, the design review and the plots, `notes/` design
failures with their cause and fix.
