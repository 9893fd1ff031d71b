# ============================================================================
# config.mk -- OpenROAD flow settings of bertrim_ctrl on ihp-sg13g2
# ============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

# design
export PLATFORM           = ihp-sg13g2
export DESIGN_NAME        = bertrim_ctrl
export VERILOG_FILES      = $(ROOT_DIR)/rtl/bertrim_ctrl.sv \
                            $(ROOT_DIR)/rtl/sar_cal.sv \
                            $(ROOT_DIR)/rtl/mode_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners of the 1.08 to 1.32 V logic supply
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# The platform's power ring needs a core of about 100 um with 20 um around
# it, far more than the cells take, so the utilisation stays near 27%.
export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20 20 120 120
export PLACE_DENSITY = 0.40
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl

# timing repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# clock tree
# The cells' fanout limit of 8 holds on the tree too, so a leaf drives at most
# 8 sinks. Timing is repaired in cts.tcl, once the SDC has been read against
# the built tree.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export CONSTRAINTS_SDC        = $(SDC_FILE)
export POST_CTS_TCL           = $(FLOW_DIR)/cts.tcl

# routing
# Fill without the decap cells, which break the kit's rule M1.b.
export FASTROUTE_TCL        = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS           = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
