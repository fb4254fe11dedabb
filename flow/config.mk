# sultdc_ctrl through the stock flow
export DESIGN_NAME     = sultdc_ctrl
export DESIGN_NICKNAME = sultdc_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(SULTDC_ROOT)/rtl/sultdc_ctrl.sv $(SULTDC_ROOT)/rtl/sultdc_clock_gate.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SULTDC_ROOT)/flow/constraint.sdc

# Corners of the slowest and fastest cells around 1.62 to 1.98 V and 0 to 70 °C
export LIB_DIR        = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold the die at 110.41 um, where the pins on met3 clear the power grid's vias at the right edge
export DIE_AREA  = 0 0 110.41 110.41
export CORE_AREA = 1 1 109.41 109.41
export PLACE_DENSITY     = 0.6
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# Clock trees for rings of about 13 kHz
# Only the gated clocks with a dozen or more sinks, which tick a few times a window, get a tree of
# clkbuf_1, with no sink clustering and no dummy loads. The clocks that tick every ring period drive
# their few flops and gates directly, since any tree would add its buffers to every period.
export CTS_ARGS = -clk_nets "clk1_step clk1_load clk2_high" -buf_list sky130_fd_sc_hd__clkbuf_1 \
    -root_buf sky130_fd_sc_hd__clkbuf_1 -dont_use_dummy_load
