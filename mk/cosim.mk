# ============================================================================
# cosim.mk  Verilator library of the controller for d_cosim
# ============================================================================

COSIM_DIR     := build/cosim
COSIM_SOURCES := rtl/rawhide_ctrl_cosim.v rtl/rawhide_ctrl.sv
COSIM_LIBRARY := $(COSIM_DIR)/rawhide_ctrl_cosim.so

.PHONY: cosim cosim-clean

cosim: $(COSIM_LIBRARY)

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

cosim-clean:
	rm -rf $(COSIM_DIR)
