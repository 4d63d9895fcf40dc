export DESIGN_NAME = nestar_logic
export PLATFORM    = sky130hd

export VERILOG_FILES = $(NESTAR_ROOT)/rtl/nestar_logic.sv
export SDC_FILE      = $(NESTAR_ROOT)/flow/constraint.sdc

# CORNERS
# Slow is the low end of the battery rail and fast the high end. The kit has no 0 C view,
# and its -40 C views bound both checks: slower than the 100 C view at 1.4 V, faster at 1.95 V.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# Eight pins and a handful of cells: a fixed core leaves room for the pins and one
# strap of each power grid layer.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5

# RUN
export OR_SEED   = 1
export NUM_CORES = 2
