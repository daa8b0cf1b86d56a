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
LOOP15_SAMPLES ?= 10

.PHONY: all setup test loop23 vset layout signoff ci clean crossings mismatch mismatch-drift mismatch-loop15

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

layout:
	$(PYTHON_EXE) layout/detector_core.py

signoff: setup layout
	signoff run $(CONFIG)

ci:
	bash .ci/run

crossings: setup layout
	status=0; signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		--samples 0 -j $(JOBS) --out build/crossings > build/crossings.log 2>&1 || status=$$?; \
	{ echo "CPU time of the shell and its children:"; times; } >> build/crossings.log; \
	cat build/crossings.log; exit $$status

mismatch: mismatch-drift mismatch-loop15

SAMPLES_drift = $(DRIFT_SAMPLES)
SAMPLES_loop15 = $(LOOP15_SAMPLES)

mismatch-drift mismatch-loop15: mismatch-%: setup layout
	mkdir -p build/mismatch
	status=0; signoff sim sweeps/mismatch.toml $* --corner tt --samples $(SAMPLES_$*) \
		-j $(JOBS) --out build/mismatch/$* > build/mismatch/$*.log 2>&1 || status=$$?; \
	{ echo "CPU time of the shell and its children:"; times; } >> build/mismatch/$*.log; \
	cat build/mismatch/$*.log; exit $$status

clean:
	rm -rf build
