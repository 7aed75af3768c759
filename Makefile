CONFIG := signoff/eupra.toml
CORE_CONFIG := signoff/eupra_core.toml
VI_CONFIG := signoff/eupra_vi.toml
DRAWN := eupra_core eupra_vi
CORNER ?= tt
BENCHES := gain gain_one s11 noise offset offset_lo loop startup ron lostop if5 resnoise headroom model linearity dacstep vibias
VENV := build/venv
PYTHON := $(VENV)/bin/python
PYTHON_EXE ?= /opt/eda/bin/python3

# benches' post scripts and commands run python3 from the project's environment
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all test signoff layout merge $(DRAWN:%=merge-%) ci results plots crossings compression $(BENCHES)

all: test signoff

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $(PYTHON)

layout:
	$(PYTHON_EXE) layout/core.py
	$(PYTHON_EXE) layout/vi.py
	$(MAKE) --no-print-directory merge

merge: $(DRAWN:%=merge-%)

# each drawn cell's extraction with its parallel fingers merged, which every configuration simulates
# A layout that does not match its schematic leaves no netlist and still ends the build with
# success, so that a planted layout fault is judged by signoff's lvs on its own GDS. The
# benches then fail on the missing netlist. Every other failure stops the build.
$(DRAWN:%=merge-%): merge-%:
	rm -f build/extracted/$*.spice build/merged/$*.spice
	mkdir -p build/merged
	status=0; signoff extract signoff/$*.toml $* -D merged= --out build/extraction/$* \
	  > build/merged/$*.extract.log 2>&1 || status=$$?; cat build/merged/$*.extract.log; \
	if [ $$status -ne 0 ]; then \
	  grep -q "does not match the schematic" build/merged/$*.extract.log || exit $$status; \
	  echo "no merged netlist: $* does not match its schematic"; exit 0; \
	fi; \
	python3 layout/merge_fingers.py build/extracted/$*.spice build/merged/$*.spice
	if [ $* = eupra_core ]; then $(PYTHON_EXE) layout/core.py --couplings; fi

$(BENCHES): $(PYTHON) layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: $(PYTHON) layout
	signoff run $(CORE_CONFIG)
	signoff run $(VI_CONFIG)
	signoff run $(CONFIG)

results: $(PYTHON)
	$(PYTHON) doc/results.py

plots: $(PYTHON)
	$(PYTHON) doc/plots.py

ci:
	bash .ci/run

CROSSINGS := ff_hot_low ff_hot_low_rc ss_cold_rc ff_cold_rc ss_hot_high
CROSSING_BENCHES := loop startup s11 ron lostop noise headroom

# the corner crossings outside CI, recorded in doc/crossings.rst
# a row with its own supply or temperature adds runs at the crossing, so only the line of the
# crossing's own conditions is kept
crossings: $(PYTHON) layout
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 --out build/crossings/$$corner.$$bench \
	    | grep -m 1 "^$$bench $$corner:" | tee build/crossings/$$corner.$$bench.txt; done; done
	$(PYTHON) doc/crossings.py

RECORD_CORNERS ?= tt ss_cold ff_cold
RECORD_POWERS ?= -40,-30,-26,-23,-20,-17,-14,-11

# gain against input power outside CI, recorded in doc/compression.csv and doc/compression.png
# a failed run is written into its log and the loop goes on, so the script records it as a failure
compression: $(PYTHON) layout
	mkdir -p build/records
	for corner in $(RECORD_CORNERS); do \
	  rm -rf build/records/$$corner.compression build/records/$$corner.model; \
	  signoff sim benches/records.toml compression --corner $$corner --at pin_dbm=$(RECORD_POWERS) -j 8 \
	    --out build/records/$$corner.compression > build/records/$$corner.compression.txt 2>&1 \
	    || echo "signoff sim exited with status $$?" >> build/records/$$corner.compression.txt; \
	  tail -n 2 build/records/$$corner.compression.txt; \
	  signoff sim benches/records.toml linearity --corner $$corner --out build/records/$$corner.model \
	    > build/records/$$corner.model.txt 2>&1 \
	    || echo "signoff sim exited with status $$?" >> build/records/$$corner.model.txt; \
	  tail -n 2 build/records/$$corner.model.txt; \
	done
	$(PYTHON) doc/compression.py $(RECORD_CORNERS) --powers=$(RECORD_POWERS)
