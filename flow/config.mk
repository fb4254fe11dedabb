# sultdc_ctrl through the stock flow
export DESIGN_NAME     = sultdc_ctrl
export DESIGN_NICKNAME = sultdc_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(SULTDC_ROOT)/rtl/sultdc_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SULTDC_ROOT)/flow/constraint.sdc

# Corners of the slowest and fastest cells around 1.62 to 1.98 V and 0 to 70 °C
export LIB_DIR        = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION  = 30
export PLACE_DENSITY     = 0.6
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100
