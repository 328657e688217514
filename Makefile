PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: setup calibrate crossings mismatch test unit layout signoff pending flow clean

setup:
	$(PYTHON) -m pip install --quiet scipy pytest matplotlib klayout

# Whole-circuit calibration at the typical corner: prints code, f0 and Q
calibrate: setup
	signoff sim signoff/lumquad.toml calibration --corner tt

# Outside CI, each writing a committed record under sweeps/: the shortest bench of each block and the
# calibration at the four crossings (about 40 CPU minutes, four runs at once), and the calibration on the first 8 mismatch
# samples at tt and both crossings (about 2.5 CPU hours), three corners at once on two cores each
crossings: setup layout
	$(PYTHON) sweeps/crossings.py 4

mismatch: setup layout
	$(PYTHON) sweeps/mismatch.py 8 2

test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

# Drawn cells: every script but the shared helpers writes build/gds/NAME.gds. They take under a
# second, so they always run, which also rebuilds a layout that a fault's patch has changed.
LAYOUTS := $(filter-out layout/devices.py,$(wildcard layout/*.py))

layout:
	@mkdir -p build/gds
	@for script in $(LAYOUTS); do \
		echo "== $$script"; \
		$(PYTHON_EXE) $$script build/gds/$$(basename $$script .py).gds || exit 1; \
	done

signoff: layout
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Search logic through the OpenROAD flow at both timing corners (about 4 minutes on two cores)
flow:
	bash benches/flow.sh

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
