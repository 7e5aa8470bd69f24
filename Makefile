PYTHON ?= python3
CONFIG := signoff/bigslope.toml
CORNER ?= typical

# SET-UP
# Debian's own Python refuses pip installs (PEP 668), so a Python that lacks a requirement gets a venv in
# build/venv that also sees the system's packages. The venv comes first on PATH, for the recipes and for the
# python3 of signoff's bench commands alike.
VENV := $(CURDIR)/build/venv
export PATH := $(VENV)/bin:$(PATH)
IMPORT_REQUIREMENTS := -c "import importlib; [importlib.import_module(name) for name in open('requirements.txt').read().split()]"

.PHONY: setup

# The shell hashes python3 at the first check, before the venv exists, so the check after the install names
# the venv's own interpreter.
setup:
	@python3 $(IMPORT_REQUIREMENTS) 2>/dev/null || { \
	  { [ -x $(VENV)/bin/python3 ] || python3 -m venv --system-site-packages $(VENV); } && \
	  $(VENV)/bin/python3 -m pip install -q -r requirements.txt && $(VENV)/bin/python3 $(IMPORT_REQUIREMENTS); }

.PHONY: lane lane-reference lane-neighbours budget check signoff plots bench crossings clean

lane: setup
	signoff sim $(CONFIG) lane --corner $(CORNER)

lane-reference: setup
	signoff sim $(CONFIG) lane_reference --corner typical

lane-neighbours: setup
	signoff sim $(CONFIG) lane_quiet lane_complement --corner slow --out build/signoff/lane_neighbours

LANE_RUNS ?= build/signoff/bigslope.sim.lane/spec/lane

budget: setup
	$(PYTHON) -m bigslope.budget $(LANE_RUNS)/typical/lane.json $(LANE_RUNS)/slow/lane.json $(LANE_RUNS)/fast/lane.json

bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

check: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

plots: setup
	$(PYTHON) -m bigslope.channel_plot
	$(PYTHON) -m bigslope.eye_plot build/signoff/bigslope.sim.lane/spec/lane/typical

CROSSINGS := ss_cold,ff_hot_low,sf,fs,sf_hot,fs_hot,sf_cold,fs_cold,tt_wcs,tt_bcs,ss_bcs,ff_wcs

crossings: setup
	signoff sim benches/crossings.toml detector vrefgen slicer_search ser8to1 txout clkrx_static capture --corner $(CROSSINGS) -j 2 --out build/signoff/crossings

clean:
	rm -rf build

# LANE AT THE EDGE EXTREMES

# Outside CI, one run at a time: each lane run takes two cores and 20 to 40 minutes.
EXTREMES := build/signoff/lane-extremes

.PHONY: lane-extremes

lane-extremes: setup
	signoff sim $(CONFIG) lane --corner fast --at temp=105 --at vdd=1.26 --at vddq=0.42 --out $(EXTREMES)/ff_1v26_105c
	signoff sim $(CONFIG) lane --corner fast --at temp=-40 --at vdd=1.26 --at vddq=0.42 --out $(EXTREMES)/ff_1v26_m40c
	signoff sim $(CONFIG) lane --corner slow --at temp=-40 --at vdd=1.26 --at vddq=0.42 --out $(EXTREMES)/ss_1v26_m40c
	signoff sim $(CONFIG) lane --corner slow --at temp=105 --at vdd=1.14 --at vddq=0.38 --out $(EXTREMES)/ss_1v14_105c

# EDGE AT EVERY RAIL CROSSING

# txout_own with the detector's code at tt, ss and ff, each with VDD, VDDQ and temperature at both ends of
# their ranges (24 runs of 6 to 15 CPU minutes). Run with make -j to take them side by side.
EDGE_CROSSINGS := build/signoff/edge-crossings
EDGE_POINTS := $(foreach corner,typical slow fast,$(foreach vdd,1.14 1.26,$(foreach vddq,0.38 0.42,$(foreach temp,-40 105,$(corner)_$(vdd)_$(vddq)_$(temp)))))

.PHONY: edge-crossings

edge-crossings: $(addprefix $(EDGE_CROSSINGS)/,$(addsuffix /done,$(EDGE_POINTS)))
	@grep -h '^txout_own ' $(addprefix $(EDGE_CROSSINGS)/,$(addsuffix .log,$(EDGE_POINTS)))

$(EDGE_CROSSINGS)/%/done: | setup
	mkdir -p $(EDGE_CROSSINGS)
	signoff sim $(CONFIG) txout_own --corner $(word 1,$(subst _, ,$*)) --at vdd=$(word 2,$(subst _, ,$*)) \
	  --at vddq=$(word 3,$(subst _, ,$*)) --at temp=$(word 4,$(subst _, ,$*)) --out $(EDGE_CROSSINGS)/$* \
	  > $(EDGE_CROSSINGS)/$*.log 2>&1 || { cat $(EDGE_CROSSINGS)/$*.log; exit 1; }
	touch $@

# LOGIC

.PHONY: logic reset-test

logic: setup
	signoff sim $(CONFIG) logic --corner typical

reset-test: setup
	signoff sim $(CONFIG) reset --corner typical

# MODEL
# The plots read the model bench's run at typical; LANE_SETTING marks the lane bench's rx_skew on the scan.

.PHONY: model margin-scan training-trace

MODEL_RUN := build/signoff/model_typical/spec/model/typical

model: setup
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/signoff/model_$(CORNER)

$(MODEL_RUN)/command.log: | setup
	signoff sim $(CONFIG) model --corner typical --out build/signoff/model_typical

margin-scan: $(MODEL_RUN)/command.log | setup
	$(PYTHON) -m bigslope.margin_scan $< $(if $(LANE_SETTING),--lane-setting $(LANE_SETTING))

training-trace: $(MODEL_RUN)/command.log | setup
	$(PYTHON) -m bigslope.training_trace $(MODEL_RUN)/from_reset/trace.csv doc/training_trace.png

# CLOCK DRIFT AT THE COMBINED MOVES

# Outside CI: the RX die's rail and temperature moved together from one end to the other after training.
.PHONY: clock-drift-extremes

clock-drift-extremes: setup
	signoff sim $(CONFIG) clockdrift_extremes --corner typical --out build/signoff/clock-drift-extremes/typical
	signoff sim $(CONFIG) clockdrift_extremes --corner slow --out build/signoff/clock-drift-extremes/slow
	signoff sim $(CONFIG) clockdrift_extremes --corner fast --out build/signoff/clock-drift-extremes/fast
