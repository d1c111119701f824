# Calibration records outside CI: full 64-cycle calibrations and static reads from 1.50 to 1.95 V
# on transistors at the sign-off corners, written to doc/calibration_records.md

RECORDS_OUT := build/records
RECORDS_CORNERS := tt,ss_cold,ff_hot
RECORDS_COMMA := ,
RECORDS_SIM := $(SIGNOFF) sim records/calibration.toml calibration_records --corner $(RECORDS_CORNERS) -j 3 \
  --out $(RECORDS_OUT)/runs

.PHONY: calibration-records

# A corner that fails to run still gets its section, with the reason.
calibration-records: build
	mkdir -p $(RECORDS_OUT)
	$(RECORDS_SIM) > $(RECORDS_OUT)/runs.log 2>&1 || true
	$(PYTHON) records/report.py --commit "$$(git describe --always --dirty)" --command "$(RECORDS_SIM)" \
	  $(RECORDS_OUT)/runs $(RECORDS_OUT)/runs.log $(subst $(RECORDS_COMMA), ,$(RECORDS_CORNERS)) > doc/calibration_records.md
