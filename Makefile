# ELAST build, benches and tests
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build unit signoff test main pending clean

all: build

include logic.mk
include layout/layout.mk
include crossings/crossings.mk
include flow/flow.mk
include records/records.mk
include doc/doc.mk

build: cosim layout

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration, whole. Only SIGNOFF PASS is signed off; OPEN means the rest is on the pending list.
# The configurations run side by side and share the cores, one ngspice or flow thread a run, so
# that no more runs are started at once than the machine has cores. ring_core's three gating runs
# go one at a time on one core, and end well before elast, which takes the rest. Each log is
# printed whole once both have ended.
CORES ?= $(shell nproc)
JOBS_ring_core := 1
JOBS_elast := $(shell echo $$(( $(CORES) - 1 > 0 ? $(CORES) - 1 : 1 )))

signoff: build
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  case $$name in ring_core) jobs=$(JOBS_ring_core);; *) jobs=$(JOBS_elast);; esac; \
	  echo "signoff run $$config -j $$jobs"; \
	  $(SIGNOFF) run $$config -j $$jobs > build/$$name.signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: unit signoff pending

# Main job: reset, 64-cycle calibration, static 1.70 V read and the droop reads at tt
main: build
	$(SIGNOFF) sim signoff/elast.toml droop --corner tt

clean:
	rm -rf build
