PYTHON ?= python3
CONFIG := signoff/bigslope.toml
CORNER ?= typical

# SET-UP
# Debian's own Python refuses pip installs (PEP 668), so a Python that lacks a requirement gets a venv in
# build/venv that also sees the system's packages. The venv comes first on PATH, for the recipes and for the
# python3 of signoff's bench commands alike.
VENV := $(CURDIR)/build/venv
export PATH := $(VENV)/bin:$(PATH)
IMPORT_REQUIREMENTS := python3 -c "import importlib; [importlib.import_module(name) for name in open('requirements.txt').read().split()]"

.PHONY: setup

setup:
	@$(IMPORT_REQUIREMENTS) 2>/dev/null || { \
	  { [ -x $(VENV)/bin/python3 ] || python3 -m venv --system-site-packages $(VENV); } && \
	  $(VENV)/bin/python3 -m pip install -q -r requirements.txt && $(IMPORT_REQUIREMENTS); }

.PHONY: lane lane-reference check signoff plots bench crossings clean

lane: setup
	signoff sim $(CONFIG) lane --corner $(CORNER)

lane-reference: setup
	signoff sim $(CONFIG) lane_reference --corner typical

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

# LOGIC

.PHONY: logic reset-test training-trace

logic: setup
	signoff sim $(CONFIG) logic --corner typical

reset-test: setup
	signoff sim $(CONFIG) reset --corner typical

training-trace: setup
	$(PYTHON) -m bigslope.logic --simulator icarus --case from_reset --out build/logic
	$(PYTHON) -m bigslope.training_trace build/logic/from_reset/trace.csv doc/training_trace.png
