# ============================================================================
# Makefile  Build, tests and sign-off of rawhide-store
# ============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/rawhide.toml

.PHONY: all tables netlists stimulus check test signoff signoff-schematic pattern ctrl-bench ctrl-flow ctrl-delay controller-table block crossings datasheet-plots clean

all: tables netlists stimulus cosim layout

# Generated sources
tables:
	$(PYTHON) scripts/kit_tables.py

netlists:
	$(PYTHON) scripts/gen_netlists.py

stimulus:
	$(PYTHON) scripts/rawhide_pattern.py
	$(PYTHON) scripts/read_timing_check.py --stimulus tests/cases

include mk/cosim.mk
include mk/layout.mk

# Checks
test:
	$(PYTHON) -m pytest -q tests

signoff: netlists stimulus cosim
	$(SIGNOFF) run $(CONFIG)

check: test signoff signoff-array signoff-schematic

pattern: netlists stimulus cosim
	$(SIGNOFF) sim $(CONFIG) pattern --corner tt

# Controller testbench around the model in Icarus; log in build/ctrl_bench/sim.log
ctrl-bench:
	sh scripts/ctrl_bench.sh

# One block bench at one corner, while sizing: make block BENCH=sr_latch_tb CORNER=ss
BENCH  ?= controller_tb
CORNER ?= tt
block: netlists cosim
	$(SIGNOFF) sim benches/blocks/blocks.toml $(BENCH) --corner $(CORNER) -j 1 --out build/blocks/$(BENCH)_$(CORNER)

# Each block's shortest bench at the crossings of the ranges, outside CI:
# slow and cold, fast and hot at 0.9 V and 0.7 V, passives against transistors
CROSSING_BENCHES := controller_tb pch_driver_tb row_decoder_tb sense_amp_tb sense_timer_tb sr_latch_tb \
                    wde_driver_tb write_driver_tb
CROSSINGS        := ss ff:vdd=0.9 ff:vdd=0.7 ss_bcs ff_wcs
JOBS             ?= 2
crossings: netlists cosim
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do rm -rf build/crossings/$${bench}_*; done; rm -f build/crossings/failed.txt
	for bench in $(CROSSING_BENCHES); do for crossing in $(CROSSINGS); do echo $$bench $$crossing; done; done | \
	xargs -P $(JOBS) -n 2 sh -c 'corner=$${1%%:*}; at=$${1#$$corner}; at=$${at#:}; \
	    $(SIGNOFF) sim benches/blocks/crossings.toml $$0 --corner $$corner $${at:+--at $$at} -j 1 \
	    --out build/crossings/$$0_$$corner$${at:+_$$at} > build/crossings/$$0_$$corner$${at:+_$$at}.log 2>&1 \
	    || echo "$$0 $$1" >> build/crossings/failed.txt'
	grep -h -E '^[a-z_]+ (ss|ff|ss_bcs|ff_wcs)' build/crossings/*.log > build/crossings/summary.txt || true
	cat build/crossings/summary.txt
	@if [ -s build/crossings/failed.txt ]; then echo "crossings: these runs failed:"; \
	    cat build/crossings/failed.txt; exit 1; fi

# Datasheet butterflies at sf, the corner with the smallest read and hold SNM
# less 4 sigma, from nominal devices
BUTTERFLY_CORNER := sf
datasheet-plots: netlists
	$(SIGNOFF) sim $(CONFIG) read_snm --corner $(BUTTERFLY_CORNER) --at vdd=0.9 --samples 0
	$(SIGNOFF) sim $(CONFIG) hold_snm --corner $(BUTTERFLY_CORNER) --at vdd=0.7 --samples 0
	$(PYTHON) scripts/plot_datasheet.py butterflies --corner $(BUTTERFLY_CORNER) \
	    --read build/signoff/rawhide.sim.read_snm/spec/read_snm/$(BUTTERFLY_CORNER)_vdd_0.9 \
	    --hold build/signoff/rawhide.sim.hold_snm/spec/hold_snm/$(BUTTERFLY_CORNER)_vdd_0.7 \
	    --out doc/datasheet_butterflies.png

# Controller through the stock ORFS flow, and its CLK to enable as kit cells
ctrl-flow:
	scripts/ctrl_flow.sh build/ctrl_flow

ctrl-delay: netlists
	$(SIGNOFF) sim $(CONFIG) ctrl_delay --corner $(CORNER) -j 1

# Controller read start at every point of the macro benches (generated table)
controller-table: netlists
	$(PYTHON) scripts/controller_table.py --jobs $(JOBS)

# Schematic array against the leakage limit, with the pull-up bulk fault
signoff-schematic: netlists
	$(SIGNOFF) run signoff/rawhide_schematic.toml

clean:
	rm -rf build
