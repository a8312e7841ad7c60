PYTHON ?= python3
CORNER ?= tt_25C_0v70
STAMP := build/.deps

.PHONY: all deps lock test unit signoff limits bringup

all: test

$(STAMP): requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

deps: $(STAMP)

# TYPICAL LOCK ON TRANSISTORS
lock: $(STAMP)
	$(PYTHON) -m edeclk.loop --corner $(CORNER) --dir build/lock
	cp build/lock/lock_transient.png doc/lock_transient.png

# TESTS
test: unit signoff

unit: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff: $(STAMP)
	signoff run signoff/edeclk.toml

# BEHAVIOURAL BRING-UP, ONE BLOCK GROUP AT A TIME
bringup: $(STAMP)
	for step in 0 1 2 3 4; do $(PYTHON) -m edeclk.bringup --step $$step --dir build/bringup || exit 1; done

# LOCKED LIMITS
limits:
	rsync -rl --exclude pending ../shared/lock/ .
