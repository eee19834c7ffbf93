# Majtrim build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
# the kit's PCells need a Python with the klayout module
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/majtrim.toml
CORE_CONFIG := signoff/core.toml
TT_BENCHES := openloop trim production supply noise follow step startup

.PHONY: all deps fit sizes layout layout-picture typical timed sweep-compare crossings seeds-corners model-mc plots check test signoff clean

all: sizes typical

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

fit: deps
	$(PYTHON) sizing/fit.py --out sizing/fit_table.csv --rundir build/fit

sizes: deps
	$(PYTHON) sizing/size.py --rundir build/size

layout: build/layout/core.gds

build/layout/core.gds: layout/core.py sizing/sizes.csv
	$(PYTHON_EXE) layout/core.py

layout-picture: layout
	$(PYTHON_EXE) layout/picture.py

# A missed row is printed and the run goes on; a bench that gives no value stops it.
typical: deps layout
	mkdir -p build/typical
	for bench in $(TT_BENCHES); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 > build/typical/$$bench.txt 2>&1; \
		cat build/typical/$$bench.txt; \
		if grep -q "not measured" build/typical/$$bench.txt; then exit 1; fi; \
	done

# Minutes per seed, so it stays out of check.
timed: deps
	mkdir -p build/timed
	$(PYTHON) trim/timed.py --corner tt --seeds 1 2 3 --rundir build/timed --out build/timed/results.txt

# Outside CI: the search's code against the best code of a buffer-mode sweep,
# over production's 30 seeds at tt (about 45 minutes of CPU).
sweep-compare: deps layout
	mkdir -p build/sweep-compare
	$(SIGNOFF) sim trim/compare.toml sweep_compare --corner tt --samples 30 -j 2 --out build/sweep-compare/runs \
		> build/sweep-compare/runs.txt 2>&1 || { cat build/sweep-compare/runs.txt; exit 1; }
	$(PYTHON) trim/compare.py --summary build/sweep-compare/runs/spec/sweep_compare --out build/sweep-compare/result.txt

# Outside CI: the crossings of the ranges, and production on slow and fast lots.
crossings: deps layout
	SIGNOFF=$(SIGNOFF) crossings/run.sh

seeds-corners: deps layout
	SIGNOFF=$(SIGNOFF) crossings/seeds.sh

# Outside CI: 10,000 parts through the offset model at tt, for the datasheet's histograms.
model-mc: deps
	$(PYTHON) model/mc.py --parts 10000 --seed 1 --rundir build/model/mc --out build/model/mc.csv

# Outside CI: the datasheet's curves in doc/, each from its own runs in build/plots (about 45 minutes).
plots: deps layout
	SIGNOFF=$(SIGNOFF) $(PYTHON) doc/plots.py

# The tests and both sign-off runs share the cores, so they run side by side,
# each into its own log, printed once all three have ended.
check: deps layout
	mkdir -p build/check
	$(PYTHON) -m pytest -q tests > build/check/test.txt 2>&1 & tests=$$!; \
	$(SIGNOFF) run $(CORE_CONFIG) > build/check/core.txt 2>&1 & core=$$!; \
	$(SIGNOFF) run $(CONFIG) > build/check/majtrim.txt 2>&1 & whole=$$!; \
	status=0; \
	wait $$tests || status=1; \
	wait $$core || status=1; \
	wait $$whole || status=1; \
	for log in test core majtrim; do echo "--- $$log"; cat build/check/$$log.txt; done; \
	exit $$status

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps layout
	$(SIGNOFF) run $(CORE_CONFIG)
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
