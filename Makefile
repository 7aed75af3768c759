CONFIG := signoff/eupra.toml
CORNER ?= tt
BENCHES := gain s11 noise offset loop startup ron lostop if5 resnoise
PYTHON ?= python3

.PHONY: all test signoff ci results crossings $(BENCHES)

all: test signoff

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

results:
	$(PYTHON) doc/results.py

ci:
	bash .ci/run

CROSSINGS := ff_hot_low ff_hot_low_rc ss_cold_rc ff_cold_rc ss_hot_high
CROSSING_BENCHES := loop startup s11 ron lostop noise

# the corner crossings outside CI, recorded in doc/crossings.rst
crossings:
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 --out build/crossings/$$corner.$$bench \
	    | head -n 1 | tee build/crossings/$$corner.$$bench.txt; done; done
	$(PYTHON) doc/crossings.py
