PYTHON ?= python3
CONFIG := signoff/bigslope.toml
CORNER ?= typical

.PHONY: lane lane-reference check signoff plots bench crossings clean

lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

lane-reference:
	signoff sim $(CONFIG) lane_reference --corner typical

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

# LANE AT THE EDGE EXTREMES

# Outside CI, one run at a time: each lane run takes two cores and 20 to 40 minutes.
EXTREMES := build/signoff/lane-extremes

.PHONY: lane-extremes

lane-extremes:
	signoff sim $(CONFIG) lane --corner fast --at temp=105 --at vdd=1.26 --at vddq=0.42 --out $(EXTREMES)/ff_1v26_105c
	signoff sim $(CONFIG) lane --corner fast --at temp=-40 --at vdd=1.26 --at vddq=0.42 --out $(EXTREMES)/ff_1v26_m40c
	signoff sim $(CONFIG) lane --corner slow --at temp=-40 --at vdd=1.26 --at vddq=0.42 --out $(EXTREMES)/ss_1v26_m40c
	signoff sim $(CONFIG) lane --corner slow --at temp=105 --at vdd=1.14 --at vddq=0.38 --out $(EXTREMES)/ss_1v14_105c

# LOGIC

.PHONY: logic reset-test training-trace

logic:
	signoff sim $(CONFIG) logic --corner typical

reset-test:
	signoff sim $(CONFIG) reset --corner typical

training-trace:
	$(PYTHON) -m bigslope.logic --simulator icarus --case from_reset --out build/logic
	$(PYTHON) -m bigslope.training_trace build/logic/from_reset/trace.csv doc/training_trace.png
