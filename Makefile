CONFIG := signoff/alyribbonamp.toml
CORNER ?= tt
PYTHON ?= python3
SIM := signoff sim $(CONFIG)
CORNERS := tt ss_hot ss_cold ff_cold ff_hot

.PHONY: all sp drive plots tables touchstone layout logic flow check test signoff clean

all: sp drive

# The configuration runs the extracted stage, so both need its drawing
sp: layout
	$(SIM) sp --corner $(CORNER)

drive: layout
	$(SIM) drive --corner $(CORNER)

# The PNG files in doc/ are made here from the runs that `make signoff` (the CI run) leaves
RUNS ?= build/signoff/alyribbonamp/spec
plots:
	$(PYTHON) -m alyribbonamp.plots $(RUNS) doc

# The electrical tables of doc/datasheet.md and README.md, from the same runs
RUN_NAME ?= make signoff
tables:
	$(PYTHON) -m alyribbonamp.datasheet $(RUNS)/values.csv "$(RUN_NAME)" doc/datasheet.md README.md

# S-parameters of every corner for an integrator's simulator, under build/touchstone (never committed)
touchstone: layout
	$(SIM) sp --corner $(ALL_CORNERS)
	$(PYTHON) -m alyribbonamp.touchstone build/signoff/alyribbonamp.sim.sp/spec/sp build/touchstone

# LOGIC
logic:
	$(SIM) logic

flow:
	$(SIM) flow

# LAYOUT
# build/rc_stage.gds is never committed. The picture doc/rc_stage_layout.png is made here with it.
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout:
	mkdir -p build
	$(KLAYOUT) -r layout/rc_stage.py -rd gds=build/rc_stage.gds -rd png=doc/rc_stage_layout.png

# LOGIC
# The cosimulation runs the RTL compiled here
build/sar_trim.vvp: rtl/sar_trim.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# CHECKS
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: layout build/sar_trim.vvp
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build

# RECORDS
# Runs too long for CI. Each writes its record under records/, failures too.
RECORD := benches/record.sh
SEEDS := benches/seeds.sh
RECORDS_CONFIG := benches/records.toml
# Cores for the record runs, such as JOBS="-j 4"; every core by default
JOBS ?=
ALL_CORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot
CROSSINGS := ss_cold,ss_hot,ff_hot_low,ss_cold_high,ss_passives_bcs,ff_passives_wcs
CROSSING_BENCHES := dac_sweep bias_point cmp_trip sp cm trim
RECORD_FILES := records/dac_sweep.txt records/cmp_trip.txt records/bias_point.txt records/hold.txt \
	records/trim_nominal.txt records/trim_rails.txt records/cmp_offset.txt \
	records/drive_corners.txt records/stage_currents.txt records/ballast.txt records/trim_seeds.txt records/trim_seeds_crossings.txt \
	records/trim_warm_stage.txt records/drive_crossing.txt records/bus_inductance.txt \
	records/ribbon_coupling.txt records/cosim_cases.txt records/search_match.txt \
	records/cmp_settle.txt records/cmp_settle_seeds.txt records/cm_loop.txt records/cm_loop_out.txt records/cm_candidates.txt records/load_pull.txt records/balun_out.txt \
	records/x2_headroom.txt records/cb_avalanche.txt \
	$(CROSSING_BENCHES:%=records/crossings_%.txt)

FIGURES_dac_sweep := monotonic|dnl_max_lsb|step_min_lsb|sat_margin_min|fold_sat_margin_min|idac_c(00|16|31)|istage_c(00|16|31)_ma|vbce_c(00|16|31)|pvcc_c16_mw
FIGURES_cmp_trip := trip_err_lsb|trip_err_mv|cmp_low|cmp_high
FIGURES_cmp_settle := settle_up_ns|settle_down_ns|settle_ns|residual_(up|down)_lsb|overdrive_(up|down)_lsb|icmp_vcc_ua|icmp_vdd_ua
FIGURES_bias_point :=
FIGURES_sp := code|trim_rail|gain_db|s11_db|k_min|delta_max
FIGURES_cm := k_min|delta_max|dm_k_min
FIGURES_trim := code|trim_rail|iq_pre_ma|iq_ma|stage_replica_ratio|pq_mw
FIGURES_drive := gain_ac_db|op1db_dbm|pae_peak_pct|pae_total_pct|ampm_deg|vce_peak_v|pout_p[0-7]_dbm|idc_p[0-7]_ma|upper_vce_least_p[0-7]_v

records: $(RECORD_FILES)

records/dac_sweep.txt:
	$(RECORD) $@ $(RECORDS_CONFIG) dac_sweep $(ALL_CORNERS) "$(FIGURES_dac_sweep)" --schematic $(JOBS)

records/cmp_trip.txt:
	$(RECORD) $@ $(RECORDS_CONFIG) cmp_trip $(ALL_CORNERS) "$(FIGURES_cmp_trip)" --schematic $(JOBS)

records/cmp_settle.txt:
	$(RECORD) $@ $(RECORDS_CONFIG) cmp_settle $(ALL_CORNERS) "$(FIGURES_cmp_settle)" --schematic $(JOBS)

# The residual is set from balance, so each seed's offset moves it
records/cmp_settle_seeds.txt:
	$(RECORD) $@ $(RECORDS_CONFIG) cmp_settle ss_hot,tt "settle_up_ns|settle_down_ns|settle_ns" --samples 20 --schematic $(JOBS)

records/bias_point.txt:
	$(RECORD) $@ $(RECORDS_CONFIG) bias_point $(ALL_CORNERS) "" --schematic $(JOBS)

records/hold.txt:
	$(RECORD) $@ $(RECORDS_CONFIG) hold tt,ss_cold,ff_hot "" --schematic $(JOBS)

records/trim_nominal.txt:
	$(RECORD) $@ $(CONFIG) trim $(ALL_CORNERS) "$(FIGURES_trim)" --samples 0 --schematic $(JOBS)

# Iref far above and below the range: each search ends at a rail, prints trim_rail = 1 and its current
records/trim_rails.txt:
	$(RECORD) $@ $(CONFIG) trim ss_cold,ff_hot "code|trim_rail|iq_ma" --samples 0 --at iref_ma=0.3,2.0 --schematic $(JOBS)

records/cmp_offset.txt:
	$(RECORD) $@ $(RECORDS_CONFIG) cmp_trip tt,ff_hot "trip_err_mv|trip_err_lsb" --samples 20 --schematic $(JOBS)

records/drive_corners.txt: layout
	$(RECORD) $@ $(CONFIG) drive $(ALL_CORNERS) "$(FIGURES_drive)" $(JOBS)

# CE, CB, coil and x1-network currents, the CE bias and the damping networks' 2f0 at every drive point, per side
records/stage_currents.txt: layout
	benches/stage_currents.sh $@ $(ALL_CORNERS) $(JOBS)

records/ballast.txt:
	benches/ballast.sh $@

# Mismatch: code histogram, mean and sigma of the trimmed current and of the stage-to-replica ratio
records/trim_seeds.txt:
	$(SEEDS) $@ ss_hot,ss_cold,ff_cold,ff_hot 200 $(JOBS)

records/trim_seeds_crossings.txt:
	$(SEEDS) records/trim_seeds_fast_low_vdd.txt ff_hot 200 --at vdd=1.08 $(JOBS)
	$(SEEDS) records/trim_seeds_slow_high_vdd.txt ss_cold 200 --at vdd=1.32 $(JOBS)
	cat records/trim_seeds_fast_low_vdd.txt records/trim_seeds_slow_high_vdd.txt > $@
	rm records/trim_seeds_fast_low_vdd.txt records/trim_seeds_slow_high_vdd.txt

# The stage's 32 CE emitters 0.5 K warmer than the replica, as the CB devices above them would make them
records/trim_warm_stage.txt:
	benches/warm_stage.sh $@

# The stage's bus inductances as estimated, halved and doubled, at ff_hot
records/bus_inductance.txt: layout
	benches/bus_scale.sh $@ $(JOBS)

# One CB device's base current against Vcb, DC, emitter current forced, at every corner
records/cb_avalanche.txt:
	$(RECORD) $@ $(RECORDS_CONFIG) cb_avalanche $(ALL_CORNERS) "ib_.*" --schematic $(JOBS)

# x2 moved down by a DC source in the CB base feed, where the CE's base-collector junction opens
# further, at the four outer corners; eight runs at once, one core each. The design itself (no
# shift) is the stage-currents record at the same corners
records/x2_headroom.txt: layout
	benches/x2_headroom.sh $@ ss_hot,ss_cold,ff_cold,ff_hot -0.2 -0.1

# The technique: the ribbon coils as designed against the same coils uncoupled, at tt and ff_hot
records/ribbon_coupling.txt: layout
	benches/ribbon_coupling.sh $@

# The common-mode loop at ff_cold: K and the impedances at each site, without the x1 damping network
# too while the design still has it
records/cm_loop.txt: layout
	benches/cm_loop.sh $@ ff_cold

# The output side's common-mode loop at ff_cold and ss_hot, with and without damping_out's capacitors
records/cm_loop_out.txt: layout
	benches/cm_loop_out.sh $@ ff_cold,ss_hot

# Each candidate source or fix of that loop alone, in copies without the x1 damping network
records/cm_candidates.txt: layout
	benches/cm_candidates.sh $@

# The logic in the cosimulation: the hard cases, and the same code as the nutmeg search
records/cosim_cases.txt: layout build/sar_trim.vvp
	benches/cosim_cases.sh $@ $(JOBS)

records/search_match.txt: layout build/sar_trim.vvp
	benches/search_match.sh $@ 10 $(JOBS)

# CROSSINGS
# A pattern rule can't be phony, so FORCE reruns it each time
records/crossings_%.txt: FORCE layout
	$(RECORD) $@ $(RECORDS_CONFIG) $* $(CROSSINGS) "$(FIGURES_$*)" --samples 0 $(if $(filter sp cm,$*),,--schematic) $(JOBS)

records/drive_crossing.txt: layout
	$(RECORD) $@ $(RECORDS_CONFIG) drive ff_hot_low "$(FIGURES_drive)" $(JOBS)

crossings: $(CROSSING_BENCHES:%=records/crossings_%.txt) records/drive_crossing.txt

.PHONY: records crossings FORCE $(filter-out records/crossings_%.txt,$(RECORD_FILES))
FORCE:

# The drive sweep into an ideal load across the core's output ports, in place of the output balun, at
# every corner and the fast, hot, low-supply crossing. The grid is every pair of LOAD_PULL_R (ohm) and
# LOAD_PULL_L (H), for example LOAD_PULL_R=150,250,400 LOAD_PULL_L=2.6e-10,3.0e-10 on the make line.
LOAD_PULL_SLOW ?= ss_hot,ss_cold
LOAD_PULL_OTHERS ?= tt,ff_cold,ff_hot,ff_hot_low
LOAD_PULL_R ?= 380
LOAD_PULL_L ?= 5.6e-10,6.45e-10
LOAD_PULL_FIGURES := port_r_ohm|port_x_ohm|stage_r_ohm|stage_x_ohm|gain_ac_db|op1db_dbm|pae_peak_pct|ampm_deg|vce_peak_v|upper_vce_at_op1db_v
LOAD_PULL_GRID = "$(LOAD_PULL_FIGURES)" --at r_load=$(LOAD_PULL_R) --at l_load=$(LOAD_PULL_L)
# The slow corners and the others run as two commands with their own run folders, so that each
# can take its own cores (JOBS_SLOW, JOBS_OTHERS) and both can run at once by hand.
records/load_pull.txt: layout
	$(RECORD) records/load_pull_slow.txt $(RECORDS_CONFIG) load_pull $(LOAD_PULL_SLOW) $(LOAD_PULL_GRID) --out build/load_pull_slow $(JOBS_SLOW)
	$(RECORD) records/load_pull_others.txt $(RECORDS_CONFIG) load_pull $(LOAD_PULL_OTHERS) $(LOAD_PULL_GRID) --out build/load_pull_others $(JOBS_OTHERS)
	cat records/load_pull_slow.txt records/load_pull_others.txt > $@
	rm records/load_pull_slow.txt records/load_pull_others.txt

# The output balun alone and with damping_out across its ports: presented impedance and efficiency
records/balun_out.txt:
	$(RECORD) $@ $(RECORDS_CONFIG) balun_out $(ALL_CORNERS) "balun_r_ohm|balun_x_ohm|balun_eff|port_r_ohm|port_x_ohm|port_eff" --schematic $(JOBS)
