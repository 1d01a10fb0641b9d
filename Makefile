PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: install test pytest layout extract layout-plot flow flow-plot sim gmid crossings mismatch noise curve twotone convergence convergence-ladder ladder level-table plots ramp-plot clean

# The project's own packages install in place, built by the backend pinned in requirements.txt.
install:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir --no-build-isolation --check-build-dependencies -e .

# RUNS IN FLIGHT
# The runs in flight stay at or below the cores. Every command bench runs one ngspice run at a time
# here (HQ_PARALLEL_RUNS=1), and the controller's flow takes FLOW_CORES, one more than signoff counts.
# signoff/horizon_quad.toml holds four of the five ramp corners, the longest chains of runs, and the
# faults, so it takes most of the cores. The other configurations follow each other on the rest,
# the crossings first for the fifth ramp corner. Below four cores the configurations run one after
# another. Each run's output is printed whole when all have ended, and any failure fails the target.
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MAIN_CONFIG := signoff/horizon_quad.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(SIGNOFF_CONFIGS))
FLOW_CORES := 2
test: pytest extract
	@mkdir -p build
	@export HQ_PARALLEL_RUNS=1; \
	spare=$$(( $(FLOW_CORES) - 1 )); \
	signoff_config() { \
		name=$$(basename $$1 .toml); \
		signoff run -j $$2 $$1 > build/signoff-$$name.log 2>&1; \
		echo $$? > build/signoff-$$name.status; \
	}; \
	if [ $(JOBS) -ge 4 ]; then \
		side=$$(( $(JOBS) / 4 )); \
		main=$$(( $(JOBS) - side - spare )); \
		signoff_config $(MAIN_CONFIG) $$main & \
		( for config in $(SIDE_CONFIGS); do signoff_config $$config $$side; done ) & \
		wait; \
	else \
		cores=$$(( $(JOBS) > spare + 1 ? $(JOBS) - spare : 1 )); \
		for config in $(MAIN_CONFIG) $(SIDE_CONFIGS); do signoff_config $$config $$cores; done; \
	fi; \
	status=0; \
	for config in $(MAIN_CONFIG) $(SIDE_CONFIGS); do \
		name=$$(basename $$config .toml); \
		cat build/signoff-$$name.log; \
		[ "$$(cat build/signoff-$$name.status)" = 0 ] || status=1; \
	done; \
	echo "PENDING (signoff/pending)"; \
	cat signoff/pending; \
	exit $$status

pytest: install
	$(PYTHON) -m pytest -q tests

sim: install extract
	@for bench in sparams drive startup; do \
		signoff sim signoff/horizon_quad.toml $$bench --corner $(CORNER) || exit 1; \
	done

layout:
	$(PYTHON) layout/hq_unit.py

# Magic's extraction of the unit, then the same netlist with its parallel fingers merged
extract: layout
	signoff extract signoff/hq_unit.toml
	$(PYTHON) layout/merge_fingers.py build/extracted/hq_unit.spice build/extracted/hq_unit_merged.spice

layout-plot: layout
	$(PYTHON_EXE) doc/plots/hq_unit_layout.py

# The level controller through the stock OpenROAD flow into build/flow, timed again at its slow and
# fast corners. signoff runs the same script as the flow bench.
flow:
	$(PYTHON) flow/run.py build/flow

flow-plot: flow
	klayout -zz -r doc/plots/hq_ladder_layout.py

gmid: install
	$(PYTHON) design/gmid.py

# LONG SWEEPS
# Each writes its record into doc/records, failures too, with the command that made it.

# The curve and two-tone records run at reltol 1e-6, a tenth of the configuration's. Their 1 dB points and
# third-order products magnify a gain error about threefold, and at 1e-5 the model's 1 dB point
# moved 0.013 dB with half the step, against 0.006 dB at 1e-6.
RECORD_RELTOL := 1e-6
crossings: install extract
	sweeps/record.sh doc/records/crossings.md "Crossings" \
		signoff sim sweeps/crossings.toml sparams drive --at vdd=1.71,1.89 --samples 0 -j $(JOBS) --out build/crossings

mismatch: install extract
	sweeps/record.sh doc/records/mismatch.md "Quiescent spread over mismatch" \
		signoff sim sweeps/mismatch.toml quiescent --corner tt --samples 30 -j $(JOBS) --out build/mismatch

noise: install extract
	sweeps/record.sh doc/records/noise.md "Output noise estimate" \
		signoff sim sweeps/model.toml noise --corner tt,ss_hot,ss_cold,ff_cold -j $(JOBS) --out build/noise

# The curve runs at tt and at the point of the largest compression row, ff_hot_high at 1.89 V.
# The second runs even when the first fails, so that both records are written.
curve: install extract
	sweeps/record.sh doc/records/curve_tt.md "Compression curve at tt" \
		env HQ_PARALLEL_RUNS=$(JOBS) signoff sim sweeps/model.toml curve --corner tt -D reltol=$(RECORD_RELTOL) \
		--out build/curve_tt; \
	status=$$?; \
	sweeps/record.sh doc/records/curve_ff_hot_high.md "Compression curve at ff_hot_high and 1.89 V" \
		env HQ_PARALLEL_RUNS=$(JOBS) signoff sim sweeps/model.toml curve --corner ff_hot_high --at vdd=1.89 -D reltol=$(RECORD_RELTOL) \
		--out build/curve_ff_hot_high || status=1; \
	exit $$status

# At -16 dBm available a tone the two-tone peak sits 4.5 dB below the input 1 dB point at tt, and at
# -10 dBm 1.5 dB above it. The tones sit 24.5 MHz either side of the carrier, and in the third run
# 2.45 MHz, so that the gate bias can follow the envelope. Each runs even when one before it fails.
twotone: install extract
	sweeps/record.sh doc/records/twotone_tt_m16dbm.md "Two tones of -16 dBm at tt" \
		env HQ_TONE_DBM=-16 HQ_PARALLEL_RUNS=$(JOBS) signoff sim sweeps/model.toml twotone --corner tt \
		-D reltol=$(RECORD_RELTOL) --out build/twotone_m16dbm; \
	status=$$?; \
	sweeps/record.sh doc/records/twotone_tt_m10dbm.md "Two tones of -10 dBm at tt" \
		env HQ_TONE_DBM=-10 HQ_PARALLEL_RUNS=$(JOBS) signoff sim sweeps/model.toml twotone --corner tt \
		-D reltol=$(RECORD_RELTOL) --out build/twotone_m10dbm || status=1; \
	sweeps/record.sh doc/records/twotone_tt_m16dbm_narrow.md "Two tones of -16 dBm, 4.9 MHz apart, at tt" \
		env HQ_TONE_DBM=-16 HQ_TONE_OFFSET_MHZ=2.45 HQ_PARALLEL_RUNS=$(JOBS) signoff sim sweeps/model.toml \
		twotone --corner tt -D reltol=$(RECORD_RELTOL) --out build/twotone_m16dbm_narrow || status=1; \
	exit $$status

# Each transient bench at tt again with a tenfold tighter reltol and with half the step. The record
# holds the change of every figure, failures too.
convergence: install extract
	$(PYTHON) sweeps/convergence.py --record doc/records/convergence.md --jobs $(JOBS) --out build/convergence \
		--bench drive --bench startup --bench unit --bench curve --bench twotone \
		--reltol curve=$(RECORD_RELTOL) --reltol twotone=$(RECORD_RELTOL)

# The power ladder's transient benches, with a record of their own. Every run of level_startup holds
# the three levels of its row, the half-step runs too, since --at adds step_scale to the row's own
# conditions.
convergence-ladder: install extract
	$(PYTHON) sweeps/convergence.py --record doc/records/convergence_ladder.md --jobs $(JOBS) \
		--out build/convergence_ladder --bench ramp --bench level_startup

# The ladder bench, the ramp bench's static runs alone, runs at the five ladder corners at their own
# supplies, and then at both supply ends. The plot is drawn from both records, also when a run fails.
LADDER_CORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot_low
ladder: install extract
	sweeps/record.sh doc/records/ladder.md "Power ladder" \
		signoff sim sweeps/crossings.toml ladder --corner $(LADDER_CORNERS) -j $(JOBS) --out build/ladder; \
	status=$$?; \
	sweeps/record.sh doc/records/ladder_supply_ends.md "Power ladder at both supply ends" \
		signoff sim sweeps/crossings.toml ladder --corner $(LADDER_CORNERS) --at vdd=1.71,1.89 -j $(JOBS) \
		--out build/ladder_supply_ends || status=1; \
	$(PYTHON) doc/plots/make_plots.py ladder || status=1; \
	exit $$status

# The level controller's testbench reads the output of each level from a table that the model
# gives at tt. The table is committed, and this target writes it again.
LEVEL_TABLE_RUN := signoff sim signoff/horizon_quad.toml model --corner tt --out build/level_table
level-table: install extract
	rm -rf build/level_table
	$(LEVEL_TABLE_RUN)
	$(PYTHON) model/level_table.py build/level_table/spec/model/tt/model_levels.csv rtl/hq_ladder_levels.txt \
		--run "$(LEVEL_TABLE_RUN)"

# The plots read the small-signal runs made here, the run folders of noise, curve and twotone, and
# the ladder record.
plots: install extract
	signoff sim signoff/horizon_quad.toml sparams model --corner tt,ss_hot,ss_cold,ff_cold -j $(JOBS) \
		--out build/plots
	$(PYTHON) doc/plots/make_plots.py gain stability compression phase twotone noise ladder

# The ramp bench at tt, and the datasheet's plot of its output envelope and enables
ramp-plot: install extract
	signoff sim signoff/horizon_quad.toml ramp --corner tt --out build/ramp
	$(PYTHON) doc/plots/make_plots.py ramp

clean:
	rm -rf build
