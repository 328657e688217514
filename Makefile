PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: setup calibrate crossings mismatch model_mc clock_tolerance psrr_paths test unit model layout signoff pending flow figures results clean

setup:
	$(PYTHON) -m pip install --quiet scipy pytest matplotlib klayout

# Whole-circuit calibration at the typical corner: prints code, f0 and Q
calibrate: setup layout model
	signoff sim signoff/lumquad.toml calibration --corner tt

# Outside CI, each writing a committed record under sweeps/: the shortest bench of each block and the
# calibration at the four crossings (about 40 CPU minutes, four runs at once), and the calibration on the first 8 mismatch
# samples at tt, both crossings and the two ends of Q's spread (about 4 CPU hours), five corners at once on two cores each
crossings: setup layout model
	$(PYTHON) sweeps/crossings.py 4

mismatch: setup layout model
	$(PYTHON) sweeps/mismatch.py 8 2

# Outside CI: the psrr bench split into the supply paths of each block (each block's vdd alone at AC 1),
# at the three corners and the four crossings, written to sweeps/psrr_paths.md (about 6 CPU minutes)
psrr_paths: setup layout model
	$(PYTHON) sweeps/psrr_paths.py tt ss_cold ff_hot --record sweeps/psrr_paths.md
	$(PYTHON) sweeps/psrr_paths.py --config sweeps/crossings.toml --jobs 4 ss_cold_rc_low ff_hot_rc_high hot_crossing cold_crossing --record sweeps/psrr_paths.md --append

# Outside CI: the model's calibration on mismatch samples 1 to 30 at the hot and cold crossings (about 25
# CPU minutes, three samples at once at each crossing), written to sweeps/model_mc.md
model_mc: setup layout model
	$(PYTHON) sweeps/model_mc.py 30 3

# Outside CI: the calibration at tt with the clock's duty off 50 % and with both edges early or late
# (13 runs, four at once), written to sweeps/clock_tolerance.md
clock_tolerance: setup layout model
	$(PYTHON) sweeps/clock_tolerance.py 4

test: unit signoff pending

unit: model
	$(PYTHON) -m pytest -q tests

model: build/model/lumquad.osdi

build/model/lumquad.osdi: model/lumquad.va
	@mkdir -p build/model
	openvaf $< -o $@

# Drawn cells: every script but the shared helpers writes build/gds/NAME.gds. They take under a
# second, so they always run, which also rebuilds a layout that a fault's patch has changed.
LAYOUTS := $(filter-out layout/devices.py,$(wildcard layout/*.py))

layout:
	@mkdir -p build/gds
	@for script in $(LAYOUTS); do \
		echo "== $$script"; \
		$(PYTHON_EXE) $$script build/gds/$$(basename $$script .py).gds || exit 1; \
	done

signoff: layout model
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

# Datasheet figures and results table from a finished sign-off run, for example
#   make figures results RUN=build/signoff/lumquad LABEL="CI run at f6b2265"
# Every figure is attempted, and the target fails if any of them could not be made.
RUN ?= build/signoff/lumquad
FIGURES := bandpass code_trace mismatch layout

figures:
	@test -n "$(LABEL)" || { echo "figures: set LABEL to the name of the run"; exit 1; }
	@failed=""; \
	for figure in $(FIGURES); do \
		$(PYTHON) doc/figures/$$figure.py --run "$(RUN)" --label "$(LABEL)" || failed="$$failed $$figure"; \
	done; \
	if [ -n "$$failed" ]; then echo "figures: not made:$$failed"; exit 1; fi

results:
	@test -n "$(LABEL)" || { echo "results: set LABEL to the name of the run"; exit 1; }
	$(PYTHON) doc/figures/results.py --run "$(RUN)" --label "$(LABEL)"

clean:
	rm -rf build
