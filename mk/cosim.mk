# ============================================================================
# cosim.mk  Verilator libraries of the controller for d_cosim
# ============================================================================

COSIM_DIR     := build/cosim
COSIM_SOURCES := rtl/rawhide_ctrl_cosim.v rtl/rawhide_ctrl.sv
COSIM_LIBRARY := $(COSIM_DIR)/rawhide_ctrl_cosim.so

# Controller with the self-test engine, in its own folder because each rule
# empties its folder first
BIST_COSIM_DIR     := build/cosim_bist
BIST_COSIM_SOURCES := rtl/rawhide_ctrl_bist_cosim.v rtl/rawhide_ctrl_bist.sv rtl/rawhide_march.sv \
                      rtl/rawhide_ctrl.sv
BIST_COSIM_LIBRARY := $(BIST_COSIM_DIR)/rawhide_ctrl_bist_cosim.so
BIST_COSIM_PORTS   := din,24,0 tin,16,0

.PHONY: cosim cosim-clean

cosim: $(COSIM_LIBRARY) $(BIST_COSIM_LIBRARY)

# vlnggen writes into the working directory and exits 0 even when Verilator
# or the link fails, so the library itself is checked afterwards. --timing is
# left out because the controller has no delays, and with it the link asks for
# a timing object that Verilator does not build for such a design.
$(COSIM_LIBRARY): $(COSIM_SOURCES) mk/cosim.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module rawhide_ctrl_cosim \
	    $(abspath $(COSIM_SOURCES)) > vlnggen.log 2>&1
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; \
	    echo "cosim: $@ was not built"; exit 1; }

# The input vectors must reach d_cosim in declaration order, so the port
# list that vlnggen generated is compared with it.
$(BIST_COSIM_LIBRARY): $(BIST_COSIM_SOURCES) mk/cosim.mk
	rm -rf $(BIST_COSIM_DIR)
	mkdir -p $(BIST_COSIM_DIR)
	cd $(BIST_COSIM_DIR) && ngspice vlnggen -- --top-module rawhide_ctrl_bist_cosim \
	    $(abspath $(BIST_COSIM_SOURCES)) > vlnggen.log 2>&1
	@test -f $@ || { cat $(BIST_COSIM_DIR)/vlnggen.log; \
	    echo "cosim: $@ was not built"; exit 1; }
	@ports="$$(sed -n 's/^VL_DATA([0-9]*,\(.*\))$$/\1/p' \
	    $(BIST_COSIM_DIR)/rawhide_ctrl_bist_cosim_obj_dir/inputs.h | tr '\n' ' ')"; \
	test "$$ports" = "$(BIST_COSIM_PORTS) " || { rm -f $@; \
	    echo "cosim: input order of $@ is '$$ports', not '$(BIST_COSIM_PORTS)'"; exit 1; }

cosim-clean:
	rm -rf $(COSIM_DIR) $(BIST_COSIM_DIR)
