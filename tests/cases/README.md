# Test inputs

The model bench's files under `plots/elast/spec/model/` (frequency.csv, table.csv and read_error.csv at each corner) are made-up development inputs for `doc/plots.py`. They come from no simulation, and no plot made from them is committed.

`plots/elast/spec/droop/tt/run.log` holds the lines of the droop bench's run.log at tt that the droop plot reads, from the clean-clone sign-off of 40d2d05. The files under `tables/` are excerpts in the format of a sign-off run's table.md, values.csv and cells.spice, with a cut-down configuration and pending list, for `doc/tables.py`.
