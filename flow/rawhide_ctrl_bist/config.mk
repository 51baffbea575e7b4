# ============================================================================
# config.mk  ORFS settings of the controller with its self-test
# ============================================================================
# RAWHIDE_ROOT is the project's root, set by scripts/ctrl_flow.sh
ifeq ($(RAWHIDE_ROOT),)
  $(error RAWHIDE_ROOT is not set)
endif
CTRL_FLOW_DIR := $(RAWHIDE_ROOT)/flow/rawhide_ctrl
BIST_FLOW_DIR := $(RAWHIDE_ROOT)/flow/rawhide_ctrl_bist

export DESIGN_NAME     = rawhide_ctrl_bist
export DESIGN_NICKNAME = rawhide_ctrl_bist
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(RAWHIDE_ROOT)/rtl/rawhide_ctrl_bist.sv \
                            $(RAWHIDE_ROOT)/rtl/rawhide_march.sv \
                            $(RAWHIDE_ROOT)/rtl/rawhide_ctrl.sv
export SDC_FILE           = $(BIST_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast Liberty, both repaired
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.15

# Floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# Clock tree: the Liberty fanout limit of 8 binds the leaves
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks and layer adjustment of the controller's own flow
export MAKE_TRACKS   = $(CTRL_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CTRL_FLOW_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1
