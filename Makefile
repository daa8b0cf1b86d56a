PYTHON ?= python3
# KLayout's Python, with the klayout module
PYTHON_EXE ?= python3
CONFIG := signoff/sispac.toml

.PHONY: all setup test loop23 vset layout signoff ci clean

all: loop23

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

test: setup
	$(PYTHON) -m pytest -q tests

loop23: setup
	signoff sim $(CONFIG) loop23 --corner tt

vset: setup
	$(PYTHON) tools/vset_table.py

layout:
	$(PYTHON_EXE) layout/detector_core.py

signoff: setup layout
	signoff run $(CONFIG)

ci:
	bash .ci/run

clean:
	rm -rf build
