PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: setup calibrate test unit signoff pending clean

setup:
	$(PYTHON) -m pip install --quiet scipy pytest matplotlib

# Whole-circuit calibration at the typical corner: prints code, f0 and Q
calibrate: setup
	signoff sim signoff/lumquad.toml calibration --corner tt

test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
