CONFIG := signoff/eupra.toml
CORNER ?= tt
BENCHES := gain s11 noise offset loop startup ron lostop if5 resnoise
PYTHON ?= python3

.PHONY: all test signoff ci plots $(BENCHES)

all: test signoff

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

plots:
	$(PYTHON) doc/plots.py

ci:
	bash .ci/run
