PYTHON ?= python3
CORNER ?= tt_25C_0v70
STAMP := build/.deps
.PHONY: all deps lock model test unit signoff limits fits drift logic wire-study pump-dc leakage noise-plot tuning-plot phases-table crossings flow-layout

all: test

$(STAMP): requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

deps: $(STAMP)

# TYPICAL LOCK ON THE WHOLE TRANSISTOR DECK
lock: $(STAMP)
	$(PYTHON) -m edeclk.lock --corner $(CORNER) --dir build/lock
	cp build/lock/lock_transient.png doc/lock_transient.png

# MODEL LOCK ON THE COMMITTED FITS
model: $(STAMP)
	$(PYTHON) -m edeclk.model_plot --dir build/model

# FITTED BLOCKS FOR THE LOGIC BENCH
FIT_CORNERS := tt_25C_0v70 ss_125C_0v665 ff_n40C_0v735
FITS_DIR ?= build/fits

# The blocks bench exits non-zero on an unmet figure too, so success is the new fit's presence. The old fit goes
# first, so that a run that stops early leaves none, and the new ones are then checked against the tree.
fits: $(STAMP)
	mkdir -p tests/cases
	for corner in $(FIT_CORNERS); do \
		fit=tests/cases/fit_$$corner.json; \
		rm -f $$fit; \
		$(PYTHON) -m edeclk.blocks --corner $$corner --dir $(FITS_DIR)/$$corner --fit $$fit; \
		test -s $$fit || exit 1; \
	done
	$(PYTHON) -m edeclk.fit_check $(FIT_CORNERS:%=tests/cases/fit_%.json)

# DRIFT AFTER LOCK, OUTSIDE CI
DRIFT_DIR ?= build/drift

drift: $(STAMP)
	$(PYTHON) -m edeclk.blocks --drift doc/drift.md --dir $(DRIFT_DIR)

# PUMP DC OVER 30 SEEDS, OUTSIDE CI
pump-dc: $(STAMP)
	$(PYTHON) -m edeclk.pump_dc --out doc/pump.md --dir build/pump_dc

# FILTER LEAKAGE AT FF AND 125 C, OUTSIDE CI
leakage: $(STAMP)
	$(PYTHON) -m edeclk.pump --corner ff_n40C_0v735 --temp 125 --dir build/leakage

# PHASE NOISE BY SOURCE AT TT
noise-plot: $(STAMP)
	$(PYTHON) -m edeclk.noise --corner tt_25C_0v70 --fit tests/cases/fit_tt_25C_0v70.json --dir build/noise --plot doc/phase_noise.png

# TUNING CURVES OF EVERY BAND FROM THE COMMITTED FITS
tuning-plot: $(STAMP)
	$(PYTHON) -m edeclk.tuning_plot --out doc/tuning_curves.png

# PHASES INTO THE CLOCK SPINE AT EVERY RATIO AND CORNER, OUTSIDE CI
PHASES_TABLE_DIR ?= build/phases_table

phases-table: $(STAMP)
	$(PYTHON) -m edeclk.phases_table --dir $(PHASES_TABLE_DIR) --out doc/phases.md --plot doc/phases_spacing.png

# CROSSINGS OF THE CORNERS, OUTSIDE CI
CROSSINGS_DIR ?= build/crossings

crossings: $(STAMP)
	$(PYTHON) -m edeclk.crossings --dir $(CROSSINGS_DIR) --out doc/crossings.md

# ROUTED LOGIC, OUTSIDE CI
# doc/logic_layout.png is generated here by flow/layout_image.py from the routed GDS
FLOW_DIR ?= build/flow

flow-layout: $(STAMP)
	$(PYTHON) -m edeclk.flow --dir $(FLOW_DIR)
	$(PYTHON_EXE) flow/layout_image.py $(FLOW_DIR)/flow/work/results/asap7/edeclk_logic/base/6_final.gds doc/logic_layout.png

# DOUBLED WIRE LOADS, OUTSIDE CI
WIRE_DIR ?= build/wire_study

wire-study: $(STAMP)
	$(PYTHON) -m edeclk.wire_study --dir $(WIRE_DIR) --out doc/wire_study.md

# LOGIC BENCH, AS SIGNOFF RUNS IT
logic: $(STAMP)
	$(PYTHON) -m edeclk.logic_bench

# TESTS
test: unit signoff

# one pytest worker a core, since the sign-off waits for the unit tests
unit: $(STAMP)
	$(PYTHON) -m pytest -q -n auto tests

signoff: $(STAMP)
	signoff run signoff/edeclk.toml

# LOCKED LIMITS
limits:
	rsync -rl --exclude pending ../shared/lock/ .
