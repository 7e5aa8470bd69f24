PYTHON ?= python3
CONFIG := signoff/bigslope.toml
CORNER ?= typical

.PHONY: lane lane-reference lane-neighbours budget check signoff plots bench crossings clean

lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

lane-reference:
	signoff sim $(CONFIG) lane_reference --corner typical

lane-neighbours:
	signoff sim $(CONFIG) lane_quiet lane_complement --corner slow --out build/signoff/lane_neighbours

LANE_RUNS ?= build/signoff/bigslope.sim.lane/spec/lane

budget:
	$(PYTHON) -m bigslope.budget $(LANE_RUNS)/typical/lane.json $(LANE_RUNS)/slow/lane.json $(LANE_RUNS)/fast/lane.json

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

check:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

plots:
	$(PYTHON) -m bigslope.channel_plot
	$(PYTHON) -m bigslope.eye_plot build/signoff/bigslope.sim.lane/spec/lane/typical

CROSSINGS := ss_cold,ff_hot_low,sf,fs,sf_hot,fs_hot,sf_cold,fs_cold,tt_wcs,tt_bcs,ss_bcs,ff_wcs

crossings:
	signoff sim benches/crossings.toml detector vrefgen slicer_search ser8to1 txout clkrx_static capture --corner $(CROSSINGS) -j 2 --out build/signoff/crossings

clean:
	rm -rf build

# LOGIC

.PHONY: logic reset-test

logic:
	signoff sim $(CONFIG) logic --corner typical

reset-test:
	signoff sim $(CONFIG) reset --corner typical

# MODEL
# The plots read the model bench's run at typical; LANE_SETTING marks the lane bench's rx_skew on the scan.

.PHONY: model margin-scan training-trace

MODEL_RUN := build/signoff/model_typical/spec/model/typical

model:
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/signoff/model_$(CORNER)

$(MODEL_RUN)/command.log:
	signoff sim $(CONFIG) model --corner typical --out build/signoff/model_typical

margin-scan: $(MODEL_RUN)/command.log
	$(PYTHON) -m bigslope.margin_scan $< $(if $(LANE_SETTING),--lane-setting $(LANE_SETTING))

training-trace: $(MODEL_RUN)/command.log
	$(PYTHON) -m bigslope.training_trace $(MODEL_RUN)/from_reset/trace.csv doc/training_trace.png
