# Crossings outside CI: each block's shortest bench at the corners in crossings/elast_crossings.toml,
# and the gating bench at the middle rail levels at the sign-off corners

CROSSINGS_CONFIG := crossings/elast_crossings.toml
CROSSINGS_OUT := build/crossings
CROSSING_CORNERS := ss_hot,ff_cold_low,ff_rc_high,ss_rc_low
CROSSING_BENCHES := ring gating threshold loop power_sequence cal16
CROSSINGS_JOBS ?= 8

.PHONY: crossings loop-crossings phase-sweep pulse-sweep

# Each run's log is kept, so a bench that fails to run shows in the record too.
crossings: build
	mkdir -p $(CROSSINGS_OUT)
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j $(CROSSINGS_JOBS) \
	  --out $(CROSSINGS_OUT)/corners > $(CROSSINGS_OUT)/corners.log 2>&1 || true
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) gating threshold --corner tt_vccd_low --at level=1.95 -j $(CROSSINGS_JOBS) \
	  --out $(CROSSINGS_OUT)/vccd_low > $(CROSSINGS_OUT)/vccd_low.log 2>&1 || true
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) gating threshold --corner tt_vccd_high --at level=1.50 -j $(CROSSINGS_JOBS) \
	  --out $(CROSSINGS_OUT)/vccd_high > $(CROSSINGS_OUT)/vccd_high.log 2>&1 || true
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) gating --corner tt,ss_cold,ff_hot --at level=1.65,1.80 -j $(CROSSINGS_JOBS) \
	  --out $(CROSSINGS_OUT)/middle_levels > $(CROSSINGS_OUT)/middle_levels.log 2>&1 || true
	$(PYTHON) crossings/report.py Crossings crossings $(CROSSINGS_OUT) corners vccd_low vccd_high middle_levels \
	  > doc/crossings.md

# Start phase of the pulsed run (design review R4): the first aperture of both rings is made
# longer by an eighth of a period at a time, ff at -40 C and vring 1.95 V, where the extracted
# ring's period is 3.39 ns.
PHASE_LEADS := 0.42n,0.85n,1.27n,1.70n,2.12n,2.54n,2.97n,3.39n

phase-sweep: build
	mkdir -p $(CROSSINGS_OUT)
	$(SIGNOFF) sim signoff/elast.toml gating --corner ff_hot --at temp=-40 --at level=1.95 --at lead=$(PHASE_LEADS) \
	  -j $(CROSSINGS_JOBS) --out $(CROSSINGS_OUT)/phase_sweep > $(CROSSINGS_OUT)/phase_sweep.log 2>&1 || true
	$(PYTHON) crossings/report.py "Start-phase sweep" phase-sweep $(CROSSINGS_OUT) phase_sweep > doc/phase_sweep.md

# Per-pulse error at every 50 mV of the rail at the sign-off corners. The error is not smooth in
# the rail, so the rows' two levels alone do not show it.
SWEEP_LEVELS := 1.50,1.55,1.60,1.65,1.70,1.75,1.80,1.85,1.90,1.95

pulse-sweep: build
	mkdir -p $(CROSSINGS_OUT)
	$(SIGNOFF) sim signoff/elast.toml gating --corner tt,ss_cold,ff_hot --at level=$(SWEEP_LEVELS) \
	  -j $(CROSSINGS_JOBS) --out $(CROSSINGS_OUT)/pulse_sweep > $(CROSSINGS_OUT)/pulse_sweep.log 2>&1 || true
	$(PYTHON) crossings/report.py "Per-pulse error over the rail" pulse-sweep $(CROSSINGS_OUT) pulse_sweep > doc/pulse_sweep.md

# Regulator loop at 3.0 and 3.6 V with -40 and 125 C for tt, ss and ff, each with its own passives
LOOP_CROSSINGS := tt_3v0_cold,tt_3v0_hot,tt_3v6_cold,tt_3v6_hot,ss_cold,ss_hot,ss_3v6_cold,ss_3v6_hot,ff_cold_low,ff_3v0_hot,ff_3v6_cold,ff_hot

loop-crossings: build
	mkdir -p $(CROSSINGS_OUT)
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) loop --corner $(LOOP_CROSSINGS) -j $(CROSSINGS_JOBS) \
	  --out $(CROSSINGS_OUT)/loop_crossings > $(CROSSINGS_OUT)/loop_crossings.log 2>&1 || true
	$(PYTHON) crossings/report.py "Regulator loop at the crossings" loop-crossings $(CROSSINGS_OUT) loop_crossings \
	  > doc/loop_crossings.md
