# ------------------------------------------------------------------------------
# Makefile  bohea-shaper builds, benches and sign-off
# ------------------------------------------------------------------------------
PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= typical

.PHONY: all modulator coefficients unit signoff test pending bench clean

all: modulator

# transistor modulator at typical, DC inputs of the locked rows
modulator:
	$(SIGNOFF) sim signoff/modulator.toml modulator --corner $(CORNER) --samples 0

coefficients:
	$(PYTHON) model/ntf.py --write

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

pending:
	@echo "---- signoff/pending"
	@cat signoff/pending

test: unit signoff pending

# one bench at one corner while designing: make bench BENCH=ota1_loop CORNER=slow
bench:
	$(SIGNOFF) sim signoff/modulator.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
