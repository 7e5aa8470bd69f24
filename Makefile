PYTHON ?= python3
CONFIG := signoff/bigslope.toml
CORNER ?= typical

.PHONY: lane check signoff plots bench clean

lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

check:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

plots:
	$(PYTHON) -m bigslope.channel_plot
	$(PYTHON) -m bigslope.eye_plot build/signoff/bigslope.sim.lane/spec/lane/typical

clean:
	rm -rf build
