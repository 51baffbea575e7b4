# ============================================================================
# Makefile  Build, tests and sign-off of rawhide-store
# ============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/rawhide.toml

.PHONY: all tables netlists stimulus check test signoff pattern clean

all: tables netlists stimulus cosim

# Generated sources
tables:
	$(PYTHON) scripts/kit_tables.py

netlists:
	$(PYTHON) scripts/gen_netlists.py

stimulus:
	$(PYTHON) scripts/rawhide_pattern.py

include mk/cosim.mk

# Checks
test:
	$(PYTHON) -m pytest -q tests

signoff: netlists stimulus cosim
	$(SIGNOFF) run $(CONFIG)

check: test signoff

pattern: netlists stimulus cosim
	$(SIGNOFF) sim $(CONFIG) pattern --corner tt

clean:
	rm -rf build
