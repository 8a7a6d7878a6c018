# cb_bias: x2's headroom under drive, and the CB devices' avalanche

The plan held x2 in a window of 0.75 +- 0.05 V. The architecture replaces that window with two
conditions measured under drive: x2 bounded below by the CE's largest Vbc at OP1dB, and the lower
devices' Vce peak at most 1.4 V at every corner. We measured where the lower bound lies by moving x2
down at the four outer corners, and we simulated the CB devices' collector avalanche with the kit's
model, since the CB bases are fed through about 1.2 kohm at DC, above the plan's 400 ohm.

## x2 moved down

`make records/x2_headroom.txt` runs the stage-currents bench (rc_stage extracted, capacitance only,
bias blocks schematic) at ss_hot, ss_cold, ff_cold and ff_hot in copies of the project in which a DC
source in series with xrvcb moves the stage's vcb, and so x2, by -0.1 V and -0.2 V. cb_bias and the
replica's vcb stay as designed, so the trim sets the same current. The design itself (no shift) is
the committed stage-currents record at the same corners; its CB base current and largest CB Vce,
which the record's table did not yet print, come from the record's own runs with the bench's post
run again on them (`python3 -m alyribbonamp.currents record` in each run folder, with the corner's
SIGNOFF_ variables; the ff_hot run is the one with the 200 ps amplitude step).

Figures at the drive point nearest OP1dB (point 4 at the slow corners, 5 at the fast ones):

| corner | x2 moved | x2 at DC | OP1dB | S21 (AC) | CE's largest Vbc at OP1dB | CE least Vce | CB least Vce | stage current rise |
|---|---|---|---|---|---|---|---|---|
| ss_hot | 0 | 0.631 V | 6.39 dBm | 16.17 dB | 0.452 V | 0.368 V | 0.210 V | 4.6% |
| ss_hot | -0.1 V | 0.53 V | 6.68 dBm | 16.05 dB | 0.514 V | 0.325 V | 0.232 V | 4.9% |
| ss_hot | -0.2 V | 0.43 V | 6.80 dBm | 15.82 dB | 0.578 V | 0.271 V | 0.269 V | 4.4% |
| ss_cold | 0 | 0.709 V | 6.65 dBm | 18.32 dB | 0.518 V | 0.401 V | 0.173 V | 5.5% |
| ss_cold | -0.1 V | 0.61 V | 6.97 dBm | 18.24 dB | 0.583 V | 0.364 V | 0.189 V | 6.3% |
| ss_cold | -0.2 V | 0.51 V | 7.20 dBm | 18.16 dB | 0.665 V | 0.317 V | 0.215 V | 6.9% |
| ff_cold | 0 | 0.805 V | 7.88 dBm | 17.82 dB | 0.519 V | 0.356 V | 0.111 V | 32.5% |
| ff_cold | -0.1 V | 0.705 V | 8.13 dBm | 17.75 dB | 0.569 V | 0.339 V | 0.124 V | 34.5% |
| ff_cold | -0.2 V | 0.605 V | 8.22 dBm | 17.70 dB | 0.599 V | 0.322 V | 0.142 V | 36.3% |
| ff_hot | 0 | 0.761 V | 8.10 dBm | 15.33 dB | 0.503 V | 0.320 V | 0.141 V | 30.1% |
| ff_hot | -0.1 V | 0.66 V | 8.18 dBm | 15.28 dB | 0.529 V | 0.303 V | 0.154 V | 31.3% |
| ff_hot | -0.2 V | 0.56 V | 8.21 dBm | 15.24 dB | 0.550 V | 0.286 V | 0.171 V | 32.2% |

x2 at DC with no shift is from `make records/bias_point.txt` (schematic, the final design); the
others are that less the shift, as the feed's DC current moves by a few uA at most. S21 is each
run's AC estimate at the trimmed bias.

OP1dB rises as x2 falls at every corner run: by 0.29 and 0.41 dB at ss_hot, 0.32 and 0.55 dB at
ss_cold, 0.25 and 0.35 dB at ff_cold and 0.08 and 0.12 dB at ff_hot. At OP1dB the CB, not the CE,
sits at its knee (0.11-0.21 V), and each 0.1 V taken from x2 is given to the CB's Vce. The CE's
largest Vbc at OP1dB rose to 0.58 V (ss_hot), 0.67 V (ss_cold), 0.60 V (ff_cold) and 0.55 V (ff_hot)
without any loss of OP1dB, and its least Vce stayed at 0.27 V or more. The small-signal gain falls
by 0.1 to 0.35 dB over the same 0.2 V.

So the lower bound on x2 lies below today's x2 less 0.2 V at every corner: x2 at least 0.43 V at
ss_hot, 0.51 V at ss_cold, 0.61 V at ff_cold and 0.56 V at ff_hot, with the CE's largest Vbc at OP1dB
up to those measured above. Lower shifts were not run, so the bound's own edge is not known. The
upper bound is the lower devices' Vce peak at most 1.4 V: it is 1.05 V at worst (ff_cold, drive
bench, CI), and a peak that follows x2 one for one would reach 1.4 V at about 0.35 V above today's
x2; that step is an estimate, not a run. Today's x2 sits inside both bounds at every corner.

### What was not done

cb_bias was not changed. The table shows a lever: x2 about 0.1-0.2 V lower at the slow corners gives
6.7-6.8 dBm at ss_hot, above the 6.5 dBm design target. Taking it means a new cb_bias divider (the
replica's vcb moves with it) and the drive, stage-currents, load-pull, trim and 200-seed records
made again, which did not fit in the time this was found. The CB's least Vce at OP1dB at the fast
corners stays below its knee even 0.2 V lower (0.14-0.17 V).

## The CB devices' avalanche

The npn13G2 model (VBIC, level 9) carries weak avalanche in the collector junction (avc1 2.40, avc2
10.81). `make records/cb_avalanche.txt` runs one CB device at its share of the bias (0.7 mA, 14 mA
over 20 devices) with its emitter current forced, as the CE forces it, and its base at a fixed
voltage, DC, at every corner. The base current changes sign at Vcb 0.80 V (ff_cold) to 1.12 V
(ss_hot); at Vcb 2 V it is -28 to -46 uA a device, at 3 V -147 to -226 uA. A base whose avalanche
current leaves through it is what BVceo's open base forbids; with the emitter current forced and the
base held, the device only passes that current back to its base feed.

Under drive the stage-currents tables now print each side's CB base DC current (emitter less
collector) and the CB's largest Vce. Both sides together, at the point nearest OP1dB, from the runs
above:

| corner | small signal | nearest OP1dB, today's x2 | nearest OP1dB, x2 0.2 V lower | CB's largest Vce there |
|---|---|---|---|---|
| ss_hot | 52.3 uA | 47.8 uA | 33.3 uA | 2.30 V |
| ss_cold | 24.3 uA | 23.7 uA | 17.8 uA | 2.31 V |
| ff_cold | 7.1 uA | -21.0 uA | -21.4 uA | 2.81 V |
| ff_hot | 15.2 uA | -36.1 uA | -49.0 uA | 2.80 V |

At the fast corners the CB bases' DC current turns round under drive: about 36 uA flows out of the
bases into the feed at ff_hot's OP1dB. Through the feed's 1 kohm and 230 ohm a half that lifts the
CB bases by about 40-45 mV, against about 15 mV through the plan's 400 ohm. The drive runs carry that
shift, and their OP1dB, AM-PM and Vce figures include it. The feed's 1.2 kohm still exceeds the
plan's 400 ohm budget, so that item stays in `signoff/pending` with these figures.
