# ARTLE

PYTHON ?= python3
WORKERS ?= 4
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
export OPENBLAS_NUM_THREADS = 1

.PHONY: all test build pytest signoff gmid dacs codemap settings fine-range corners dc-sweep clean

# Typical benches and their results table
all:
	$(PYTHON) tools/typical.py --workers $(WORKERS)

# Generated netlists, Python tests, then every configuration's sign-off
test: build pytest signoff

build: dacs

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build; status=0; for config in $(RUNS); do \
	  echo "== signoff run $$config"; \
	  start=$$(date +%s); \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.log || status=1; \
	  echo "== $$config took $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

# Design tables and generated netlists
gmid:
	$(PYTHON) tools/gmid.py

dacs:
	$(PYTHON) tools/make_dacs.py

codemap:
	$(PYTHON) tools/codemap.py --workers $(WORKERS)

settings:
	$(PYTHON) tools/settings.py

fine-range:
	$(PYTHON) tools/codemap.py --fine-range ss_cold --workers $(WORKERS)
	$(PYTHON) tools/codemap.py --fine-range ff_hot --workers $(WORKERS)

# Every bench at the other corners, with the settings chosen at tt
corners:
	for corner in ss_cold ss_hot ff_hot; do \
	  $(PYTHON) tools/typical.py --workers $(WORKERS) --corner $$corner --out runs/corners || exit 1; \
	done

dc-sweep:
	$(PYTHON) tools/dc_sweep.py --workers $(WORKERS)

clean:
	rm -rf build
