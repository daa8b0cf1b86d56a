PYTHON ?= python3
# KLayout's Python, with the klayout module
PYTHON_EXE ?= python3
CONFIG := signoff/sispac.toml
JOBS ?= $(shell nproc)

# CROSSINGS AND MISMATCH
# Outside CI, and run last on the circuit that CI passes, so that the records describe
# one netlist. Each call keeps what signoff prints, and its CPU time, in a log.
CROSSING_CORNERS ?= fast_low,slow_passive_bcs,fast_passive_wcs
CROSSING_BENCHES ?= adder_ac integrator_ac pedestal_ac detstep drift loop15 loop29
DRIFT_SAMPLES ?= 50
LOOP15_SAMPLES ?= 30
LOOP_SAMPLES ?= 6
OFFSET15_SAMPLES ?= 100
MODEL_SAMPLES ?= 3
CORNER_SAMPLES ?= 6
BURST_CORNERS ?= tt,slow,fast

.PHONY: all setup test loop23 vset datasheet layout model model-speed signoff ci clean crossings mismatch $(MISMATCH_RUNS:%=mismatch-%) bursts steep-pa

all: loop23

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

test: setup
	$(PYTHON) -m pytest -q tests

loop23: setup layout
	signoff sim $(CONFIG) loop23 --corner tt

vset: setup layout
	$(PYTHON) tools/vset_table.py

# DATASHEET
# The detector sweep is run here at tt. The loop curves come from a finished
# sign-off run, named by SIGNOFF_RUN.
SIGNOFF_RUN ?= build/signoff/sispac/spec

datasheet: setup layout model
	$(PYTHON) -m tools.datasheet $(SIGNOFF_RUN)

layout:
	$(PYTHON_EXE) layout/detector_core.py

model: build/model/sispac_env.osdi

build/model/sispac_env.osdi: model/sispac_env.va
	mkdir -p build/model
	openvaf $< -o $@

model-speed: setup layout model
	signoff sim sweeps/model_speed.toml speed --corner tt --samples 0 --out build/model_speed

signoff: setup layout model
	signoff run $(CONFIG)

ci:
	bash .ci/run

crossings: setup layout
	status=0; signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		--samples 0 -j $(JOBS) --out build/crossings > build/crossings.log 2>&1 || status=$$?; \
	{ echo "CPU time of the shell and its children:"; times; } >> build/crossings.log; \
	cat build/crossings.log; exit $$status

# Each run is one bench over fixed-seed samples at tt, except corners, which is loop15
# at the slow and fast corners. The runs go one after the other, each on every core.
MISMATCH_RUNS = drift loop15 loop23 loop29 offset15 model corners

mismatch: $(MISMATCH_RUNS:%=mismatch-%)

SAMPLES_drift = $(DRIFT_SAMPLES)
SAMPLES_loop15 = $(LOOP15_SAMPLES)
SAMPLES_loop23 = $(LOOP_SAMPLES)
SAMPLES_loop29 = $(LOOP_SAMPLES)
SAMPLES_offset15 = $(OFFSET15_SAMPLES)
SAMPLES_model = $(MODEL_SAMPLES)
SAMPLES_corners = $(CORNER_SAMPLES)
BENCH_corners = loop15
SWEEP_corners = sweeps/mismatch_corners.toml
CORNER_corners = slow,fast

$(MISMATCH_RUNS:%=mismatch-%): mismatch-%: setup layout model
	mkdir -p build/mismatch
	status=0; start=$$(date +%s); \
	signoff sim $(or $(SWEEP_$*),sweeps/mismatch.toml) $(or $(BENCH_$*),$*) \
		--corner $(or $(CORNER_$*),tt) --samples $(SAMPLES_$*) -j $(JOBS) \
		--out build/mismatch/$* > build/mismatch/$*.log 2>&1 || status=$$?; \
	echo "Wall time: $$(( $$(date +%s) - start )) s" >> build/mismatch/$*.log; \
	{ echo "CPU time of the shell and its children:"; times; } >> build/mismatch/$*.log; \
	cat build/mismatch/$*.log; exit $$status

# STEEP PA
# Outside CI. The step bench with the bench PA and with one 30% steeper, at the three
# corners, for the loop's phase margin estimate in the design notes.
STEEP_CORNERS ?= tt,slow,fast,tt_steep,slow_steep,fast_steep

steep-pa: setup layout
	status=0; signoff sim sweeps/steep_pa.toml step --corner $(STEEP_CORNERS) --samples 0 -j $(JOBS) \
		--out build/steep_pa > build/steep_pa.log 2>&1 || status=$$?; \
	{ echo "CPU time of the shell and its children:"; times; } >> build/steep_pa.log; \
	cat build/steep_pa.log; exit $$status

# BURST SEQUENCE
# Outside CI. The envelope model is fitted at each corner and run through nine slots,
# and the record in doc/ is written from the run, with the mode currents of the sign-off
# run in SIGNOFF_RUN. Each corner's bench runs its three
# block runs one at a time, so -j 3 keeps three ngspice runs at most.
bursts: setup layout model
	mkdir -p build
	status=0; start=$$(date +%s); \
	signoff sim sweeps/bursts.toml bursts --corner $(BURST_CORNERS) --samples 0 -j 3 \
		--out build/bursts > build/bursts.log 2>&1 || status=$$?; \
	echo "Wall time: $$(( $$(date +%s) - start )) s" >> build/bursts.log; \
	{ echo "CPU time of the shell and its children:"; times; } >> build/bursts.log; \
	cat build/bursts.log; \
	if [ $$status -eq 0 ]; then $(PYTHON) tools/bursts_record.py --corners $(BURST_CORNERS) --currents $(SIGNOFF_RUN) || status=$$?; fi; \
	exit $$status

clean:
	rm -rf build
