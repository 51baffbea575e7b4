# ============================================================================
# Makefile  Build, tests and sign-off of rawhide-store
# ============================================================================
SHELL   := /bin/bash
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/rawhide.toml

.PHONY: all tables netlists stimulus check test signoff signoff-schematic pattern march-run march-bench march-flow ctrl-bench ctrl-flow ctrl-delay ctrl-setup-hold controller-table block crossings \
        datasheet-plots model-params model-sweep model-random clean

all: tables netlists stimulus cosim layout

# Generated sources
tables:
	$(PYTHON) scripts/kit_tables.py

netlists:
	$(PYTHON) scripts/gen_netlists.py

stimulus:
	$(PYTHON) scripts/rawhide_pattern.py
	$(PYTHON) scripts/march_sequence.py
	$(PYTHON) scripts/read_timing_check.py --stimulus tests/cases

include mk/cosim.mk
include mk/layout.mk

# Checks
test:
	$(PYTHON) -m pytest -q tests

signoff: netlists stimulus cosim
	$(SIGNOFF) run $(CONFIG)

# The short configurations run beside the macro's, the drawn blocks one after
# another, and every verdict is printed at the end even when an earlier step failed
CHECK_LOGS    := build/check
BLOCK_CONFIGS := rawhide_write_driver rawhide_sense_amp rawhide_sr_latch rawhide_row_decoder
check: netlists stimulus cosim layout
	rm -rf $(CHECK_LOGS) && mkdir -p $(CHECK_LOGS)
	status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	$(SIGNOFF) run $(ARRAY_CONFIG) > $(CHECK_LOGS)/rawhide_array.log 2>&1 & array=$$!; \
	$(SIGNOFF) run signoff/rawhide_schematic.toml > $(CHECK_LOGS)/rawhide_schematic.log 2>&1 & schematic=$$!; \
	( for name in $(BLOCK_CONFIGS); do \
	      $(SIGNOFF) run signoff/$$name.toml -j 2 > $(CHECK_LOGS)/$$name.log 2>&1; \
	  done ) & blocks=$$!; \
	$(SIGNOFF) run $(CONFIG) 2>&1 | tee $(CHECK_LOGS)/rawhide.log; \
	[ "$${PIPESTATUS[0]}" = 0 ] || status=1; \
	wait $$array || status=1; \
	wait $$schematic || status=1; \
	wait $$blocks; \
	for name in rawhide_array rawhide_schematic $(BLOCK_CONFIGS); do cat $(CHECK_LOGS)/$$name.log; done; \
	echo; echo "== verdicts =="; \
	for name in rawhide rawhide_array rawhide_schematic $(BLOCK_CONFIGS); do \
	    verdict=$$(tail -n 1 $(CHECK_LOGS)/$$name.log 2>/dev/null); \
	    case "$$verdict" in "SIGNOFF PASS "*) ;; *) status=1 ;; esac; \
	    printf '%-22s %s\n' "$$name" "$${verdict:-no log}"; \
	done; \
	exit $$status

pattern: netlists stimulus cosim
	$(SIGNOFF) sim $(CONFIG) pattern --corner tt

# March C- by the self-test on the macro at ss, outside CI
march-run: netlists stimulus cosim layout
	$(SIGNOFF) sim $(CONFIG) march --corner ss -j 1 --out build/march

# Controller testbench around the model in Icarus; log in build/ctrl_bench/sim.log
ctrl-bench:
	sh scripts/ctrl_bench.sh

# March C- self-test around the model, good array and each planted defect
march-bench:
	$(PYTHON) scripts/march_bench.py

# Controller with the self-test engine through the stock ORFS flow
march-flow:
	scripts/ctrl_flow.sh build/march_flow rawhide_ctrl_bist

# One block bench at one corner, while sizing: make block BENCH=sr_latch_tb CORNER=ss
BENCH  ?= controller_tb
CORNER ?= tt
block: netlists cosim layout
	$(SIGNOFF) sim benches/blocks/blocks.toml $(BENCH) --corner $(CORNER) -j 1 --out build/blocks/$(BENCH)_$(CORNER)

# Each block's shortest bench at the crossings of the ranges, outside CI:
# slow and cold, fast and hot at 0.9 V and 0.7 V, passives against transistors
CROSSING_BENCHES := controller_tb pch_driver_tb row_decoder_tb sense_amp_tb sense_timer_tb sr_latch_tb \
                    wde_driver_tb write_driver_tb
CROSSINGS        := ss ff:vdd=0.9 ff:vdd=0.7 ss_bcs ff_wcs
JOBS             ?= 2
crossings: netlists cosim layout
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

# Datasheet plots: butterflies at sf, the corner with the smallest read and hold
# SNM less 4 sigma, from nominal devices, and the model's access against supply
BUTTERFLY_CORNER := sf
datasheet-plots: netlists model-sweep
	$(SIGNOFF) sim $(CONFIG) read_snm --corner $(BUTTERFLY_CORNER) --at vdd=0.9 --samples 0
	$(SIGNOFF) sim $(CONFIG) hold_snm --corner $(BUTTERFLY_CORNER) --at vdd=0.7 --samples 0
	$(PYTHON) scripts/plot_datasheet.py butterflies --corner $(BUTTERFLY_CORNER) \
	    --read build/signoff/rawhide.sim.read_snm/spec/read_snm/$(BUTTERFLY_CORNER)_vdd_0.9 \
	    --hold build/signoff/rawhide.sim.hold_snm/spec/hold_snm/$(BUTTERFLY_CORNER)_vdd_0.7 \
	    --out doc/datasheet_butterflies.png
	$(PYTHON) scripts/plot_datasheet.py access --csv build/model/access_vs_supply.csv --out doc/datasheet_access.png

# Controller through the stock ORFS flow, and its CLK to enable as kit cells
ctrl-flow:
	scripts/ctrl_flow.sh build/ctrl_flow

ctrl-delay: netlists
	$(SIGNOFF) sim $(CONFIG) ctrl_delay --corner $(CORNER) -j 1

# Controller input setup and hold at the 0.9 V corners, outside CI
SETUP_HOLD_CORNERS ?= ss sf fs
ctrl-setup-hold: netlists
	for corner in $(SETUP_HOLD_CORNERS); do \
	    $(SIGNOFF) sim benches/blocks/blocks.toml ctrl_setup_hold --corner $$corner -j 1 \
	        --out build/ctrl_setup_hold/$$corner || exit 1; done

# Controller read start at every point of the macro benches (generated table)
controller-table: netlists
	$(PYTHON) scripts/controller_table.py --jobs $(JOBS)

# Model records, outside CI. Each corner's parameters come from the characterize
# bench at that corner; model/rawhide_tt.params is the committed copy at tt.
MODEL_CORNERS ?= tt ss ff sf fs
MODEL_SEED    ?= 2026
MODEL_CYCLES  ?= 200000
MODEL_VDD     ?= 0.9
build/model/rawhide_%.params: | netlists cosim layout
	mkdir -p build/model build/characterize
	rm -rf build/characterize/$*
	$(SIGNOFF) sim $(CONFIG) characterize --corner $* -j 1 --out build/characterize/$* \
	    > build/characterize/$*.log 2>&1 || { tail -5 build/characterize/$*.log; exit 1; }
	cp build/characterize/$*/spec/characterize/$*/rawhide.params $@

model-params:
	rm -f $(MODEL_CORNERS:%=build/model/rawhide_%.params)
	$(MAKE) $(MODEL_CORNERS:%=build/model/rawhide_%.params)
	cp build/model/rawhide_tt.params model/rawhide_tt.params

model-sweep:
	$(MAKE) $(MODEL_CORNERS:%=build/model/rawhide_%.params)
	$(PYTHON) scripts/model_records.py sweep --params build/model --corners "$(MODEL_CORNERS)" \
	    --out build/model/access_vs_supply.csv

model-random:
	$(PYTHON) scripts/model_records.py random --params model/rawhide_tt.params --cycles $(MODEL_CYCLES) \
	    --seed $(MODEL_SEED) --vdd $(MODEL_VDD)

# Schematic array against the leakage limit, with the pull-up bulk fault
signoff-schematic: netlists
	$(SIGNOFF) run signoff/rawhide_schematic.toml

clean:
	rm -rf build
