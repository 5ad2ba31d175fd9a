export DESIGN_NAME = sucra_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sucra_ctrl.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Cold is the slower of the two slow views at 1.6 V, and hot the faster of the fast ones at 1.95 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib

# FLOORPLAN
# A fixed core wide enough for one met4 and one met5 power strap.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.35

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
