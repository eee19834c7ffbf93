# Majtrim build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/majtrim.toml
TT_BENCHES := openloop trim production supply noise follow step startup

.PHONY: all deps fit sizes typical timed check test signoff clean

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

# A missed row is printed and the run goes on; a bench that gives no value stops it.
typical: deps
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

check: test signoff

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
