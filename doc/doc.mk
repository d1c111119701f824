# Datasheet plots and results tables, from the sign-off run in build/signoff

.PHONY: plots tables model-report

# The plots need matplotlib, and the layout picture needs Magic and KLayout.
plots: layout-png
	$(PYTHON) doc/plots.py build/signoff

# RUN names the sign-off run in both tables, for example RUN="clean-clone sign-off of 1234abc".
tables:
	@test -n "$(RUN)" || { echo "make tables needs RUN, the name of the sign-off run in build/signoff"; exit 1; }
	$(PYTHON) doc/tables.py build/signoff --run "$(RUN)"

# Read model report from the model bench's logs in build/signoff, with the taps rows of the same
# run and the calibration record's runs in build/records.
model-report:
	@test -n "$(RUN)" || { echo "make model-report needs RUN, the name of the sign-off run in build/signoff"; exit 1; }
	$(PYTHON) model/model_report.py build/signoff/elast/spec/model --run "$(RUN)" \
	  --values build/signoff/elast/spec/values.csv --records build/records/runs/spec/calibration_records > doc/model_report.tmp
	mv doc/model_report.tmp doc/model_report.md
