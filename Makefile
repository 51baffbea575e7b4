# ============================================================================
# Makefile  Build, tests and sign-off of rawhide-store
# ============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/rawhide.toml

.PHONY: all tables netlists stimulus check test signoff pattern block clean

all: tables netlists stimulus cosim

# Generated sources
tables:
	$(PYTHON) scripts/kit_tables.py

netlists:
	$(PYTHON) scripts/gen_netlists.py

stimulus:
	$(PYTHON) scripts/rawhide_pattern.py
	$(PYTHON) scripts/read_timing_check.py --stimulus tests/cases

include mk/cosim.mk

# Checks
test:
	$(PYTHON) -m pytest -q tests

signoff: netlists stimulus cosim
	$(SIGNOFF) run $(CONFIG)

check: test signoff

pattern: netlists stimulus cosim
	$(SIGNOFF) sim $(CONFIG) pattern --corner tt

# One block bench at one corner, while sizing: make block BENCH=sr_latch_tb CORNER=ss
BENCH  ?= controller_tb
CORNER ?= tt
block: netlists cosim
	$(SIGNOFF) sim signoff/blocks.toml $(BENCH) --corner $(CORNER) -j 1 --out build/blocks/$(BENCH)_$(CORNER)

clean:
	rm -rf build
