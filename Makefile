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
# The configurations run side by side, because the models configuration leaves most cores idle while
# its faults rerun the model bench. Each log is printed whole once both have ended.
signoff: build
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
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
