CONFIG := signoff/alyribbonamp.toml
CORNER ?= tt
PYTHON ?= python3
SIM := signoff sim $(CONFIG)
CORNERS := tt ss_hot ss_cold ff_cold ff_hot

.PHONY: all sp drive plots layout check test signoff records clean

all: sp drive

sp:
	$(SIM) sp --corner $(CORNER)

drive:
	$(SIM) drive --corner $(CORNER)

# The PNG files in doc/ are made here from the runs above
plots: all
	$(PYTHON) -m alyribbonamp.plots $(CORNER)

# LAYOUT
# build/rc_stage.gds is never committed. The picture doc/rc_stage_layout.png is made here with it.
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout:
	mkdir -p build
	$(KLAYOUT) -r layout/rc_stage.py -rd gds=build/rc_stage.gds -rd png=doc/rc_stage_layout.png

# CHECKS
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build

# RECORDS
# Runs too long for CI. Each writes its record under records/, failures too.
RECORD := benches/record.sh
RECORDS_CONFIG := benches/records.toml
ALL_CORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot
RECORD_FILES := records/dac_sweep.txt records/cmp_trip.txt records/bias_point.txt records/hold.txt \
	records/trim_nominal.txt records/trim_seeds.txt records/trim_rails.txt records/cmp_offset.txt \
	records/drive_corners.txt records/ballast.txt

records: $(RECORD_FILES)

records/dac_sweep.txt:
	$(RECORD) $@ $(RECORDS_CONFIG) dac_sweep $(ALL_CORNERS) "monotonic|dnl_max_lsb|step_min_lsb|sat_margin_min|fold_sat_margin_min|idac_c(00|16|31)|istage_c(00|16|31)_ma|vbce_c(00|16|31)|pvcc_c16_mw"

records/cmp_trip.txt:
	$(RECORD) $@ $(RECORDS_CONFIG) cmp_trip $(ALL_CORNERS) "trip_err_lsb|trip_err_mv|cmp_low|cmp_high"

records/bias_point.txt:
	$(RECORD) $@ $(RECORDS_CONFIG) bias_point $(ALL_CORNERS) ""

records/hold.txt:
	$(RECORD) $@ $(RECORDS_CONFIG) hold tt,ss_cold,ff_hot ""

records/trim_nominal.txt:
	$(RECORD) $@ $(CONFIG) trim $(ALL_CORNERS) "code|iq_ma|stage_replica_ratio" --samples 0

records/trim_seeds.txt:
	$(RECORD) $@ $(CONFIG) trim tt,ss_cold "code|iq_ma|stage_replica_ratio" --samples 20

# Iref far above and below the range: each search must end at a rail with an error and no figure
records/trim_rails.txt:
	$(RECORD) $@ $(CONFIG) trim ss_cold,ff_hot "code|iq_ma" --samples 0 --at iref_ma=0.3,2.0

records/cmp_offset.txt:
	$(RECORD) $@ $(RECORDS_CONFIG) cmp_trip tt "trip_err_mv|trip_err_lsb" --samples 20

records/drive_corners.txt:
	$(RECORD) $@ $(CONFIG) drive ss_hot,ss_cold,ff_hot "gain_ac_db|op1db_dbm|pae_peak_pct|pae_total_pct|ampm_deg|vce_peak_v|pout_p[0-7]_dbm|idc_p[0-7]_ma|upper_vce_least_p[0-7]_v"

records/ballast.txt:
	benches/ballast.sh $@

.PHONY: $(RECORD_FILES)
