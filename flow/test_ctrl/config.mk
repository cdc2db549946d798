export DESIGN_NAME = test_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/test_ctrl.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.5

# Every cell is padded by one site on each side at each legalisation, because a conb_1 tie
# cell breaks npc.2 beside some cells.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

export NUM_CORES = 2
