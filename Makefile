# ------------------------------------------------------------------------------
# Makefile  bohea-shaper builds, benches and sign-off
# ------------------------------------------------------------------------------
PYTHON      ?= python3
SIGNOFF     ?= signoff
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER      ?= typical
KLAYOUT     ?= klayout
RECORD_JOBS ?= 2
PDK_ROOT    ?= /opt/pdk
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all modulator model coefficients layout extract layout-png unit signoff test pending bench crossings comparator-offset ota1-offset offset-sigmas datasheet clean

all: modulator

# transistor modulator at typical, DC inputs of the locked rows
modulator: extract
	@echo "modulator: three transistor runs of 288 clock cycles at the $(CORNER) corner, at 0, 0.5 and 0.7 Vref,"
	@echo "each followed by the model's block benches and the model on the same stimulus."
	@echo "They take about 10 minutes side by side on three cores, and print nothing until all three end."
	$(SIGNOFF) sim signoff/modulator.toml modulator --corner $(CORNER) --samples 0

# real-number model at one corner, its parameters from that corner's block benches
model: extract
	$(SIGNOFF) sim signoff/modulator.toml model --corner $(CORNER) --samples 0

coefficients:
	$(PYTHON) model/ntf.py --write

# Drawn leaves, each drawn by layout/NAME.py and signed off by
# signoff/NAME.toml, where NAME is the cell without _leaf. GDS, extractions
# and the merged netlists stay under build/.
LEAVES      := integrator1_leaf integrator2_leaf bias comparator clockgen levelshift

layout:
	@mkdir -p build/gds
	@set -e; for cell in $(LEAVES); do \
	    echo "$(KLAYOUT) -zz -r layout/$${cell%_leaf}.py -rd out=build/gds/$$cell.gds"; \
	    $(KLAYOUT) -zz -r layout/$${cell%_leaf}.py -rd out=build/gds/$$cell.gds; \
	done

# Magic's extraction of each drawn leaf, and the netlist the benches simulate
extract: layout
	@set -e; for cell in $(LEAVES); do \
	    $(SIGNOFF) extract signoff/$${cell%_leaf}.toml $$cell -D merged=; \
	    $(PYTHON) layout/merge_parallel.py build/extracted/$$cell.spice build/extracted/$${cell}_merged.spice; \
	done

# the committed pictures of the drawn leaves
layout-png:
	@mkdir -p build/gds
	@set -e; for cell in $(LEAVES); do \
	    $(KLAYOUT) -zz -r layout/$${cell%_leaf}.py -rd out=build/gds/$$cell.gds -rd png=doc/$${cell%_leaf}_layout.png; \
	done

unit:
	$(PYTHON) -m pytest -q tests

signoff: extract
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

pending:
	@echo "---- signoff/pending"
	@cat signoff/pending

test: unit signoff pending

# one bench at one corner while designing: make bench BENCH=ota1_loop CORNER=slow
bench: extract
	$(SIGNOFF) sim signoff/modulator.toml $(BENCH) --corner $(CORNER) --samples 0

# records beyond the locked corners, kept out of test
# A missed row at a crossing is recorded, not fixed, so every run goes on
# after one and the target fails at the end.
CROSSINGS := fast_low_hot,slow_high_cold,skew_sf,skew_fs,slow_fast_passives,fast_slow_passives

crossings:
	@status=0; \
	$(SIGNOFF) sim records/crossings.toml bias_startup integrator1_trim comparator_decide clockgen_timing levelshift_check \
	    --corner $(CROSSINGS) --samples 0 -j 2 --out build/runs/records_crossings || status=1; \
	$(SIGNOFF) sim records/crossings.toml ota1_loop ota2_loop \
	    --corner $(CROSSINGS) --samples 0 -j 2 --out build/runs/records_crossings_ota || status=1; \
	exit $$status

comparator-offset:
	@status=0; \
	$(SIGNOFF) sim records/crossings.toml comparator_offset --corner typical --samples 30 -j $(RECORD_JOBS) --out build/runs/records_offset || status=1; \
	$(SIGNOFF) sim records/crossings.toml comparator_offset --corner cold --samples 30 -j $(RECORD_JOBS) --out build/runs/records_offset_cold || status=1; \
	exit $$status

ota1-offset: extract
	@status=0; \
	$(SIGNOFF) sim records/crossings.toml ota1_offset --corner typical --samples 30 -j $(RECORD_JOBS) --out build/runs/records_ota1_offset || status=1; \
	$(SIGNOFF) sim records/crossings.toml ota1_offset --corner cold --samples 30 -j $(RECORD_JOBS) --out build/runs/records_ota1_offset_cold || status=1; \
	exit $$status

# the model's offset sigmas, from the run folders of ota1-offset and the
# comparator's table in the records
offset-sigmas:
	$(PYTHON) records/offset_sigmas.py

clean:
	rm -rf build
