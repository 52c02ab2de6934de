# rk_ctrl on the kit's stock ORFS flow, sky130hd, 200 MHz; paths from flow/run.sh
export DESIGN_NAME     = rk_ctrl
export DESIGN_NICKNAME = rk_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(RK_ROOT)/rtl/rk_ctrl.sv
export SDC_FILE           = $(RK_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# VDDL spans 1.62 to 1.98 V over 0 to 70 C. Slow: 1.60 V at 100 C, beyond both ends.
# Fast: 1.95 V, the kit's highest, at -40 C.
LIB_DIR         = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# 83 pins, so the die is sized by its edge rather than its cells
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.55

# REPAIR
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
