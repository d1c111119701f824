# ELAST build, benches and tests
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build unit signoff test main pending clean help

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
# and its model_between runs go one at a time on one core, and end before elast, which takes the
# rest. Each log is printed whole once both have ended.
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
	@echo "droop bench at tt: the whole circuit on transistors with the logic in d_cosim, a 64-cycle"
	@echo "  calibration, a static 1.70 V read and four droop reads (about 9 minutes on one core)"
	@$(SIGNOFF) sim signoff/elast.toml droop --corner tt

help:
	@echo "make main          the main job at tt: calibration, static read and droop reads (about 10 minutes)"
	@echo "make build         the d_cosim model of the logic and the drawn cells' GDS (about 10 seconds)"
	@echo "make unit          the unit tests of the host, the model, the benches' scripts and the doc generators"
	@echo "make test          what CI runs: unit tests, signoff run on every configuration, the pending list"
	@echo "make signoff       signoff run on every configuration, side by side on the machine's cores"
	@echo "make pending       print the open items in signoff/pending"
	@echo "make logic-bench   the logic's self-checking Icarus bench; make logic-reset, its reset test"
	@echo "make flow-bench    elast_logic through the OpenROAD flow with slow and fast STA (about 3 minutes)"
	@echo "make layout        draw the ring core and count buffer with Magic; make layout-png, the picture"
	@echo "make crossings     the blocks' shortest benches where the specification's ranges cross (outside CI)"
	@echo "make loop-crossings  the loop bench at both supply and temperature ends for tt, ss and ff (outside CI)"
	@echo "make pulse-sweep   gating at every 50 mV from 1.50 to 1.95 V at three corners (outside CI)"
	@echo "make phase-sweep   gating with the pulsed run's start phase at eight values (outside CI)"
	@echo "make calibration-records  full 64-cycle calibrations on transistors at every corner (outside CI)"
	@echo "make tables RUN=... / model-report RUN=... / plots   the documents from a sign-off run in build/signoff"
	@echo "make clean         remove build/"

clean:
	rm -rf build
