export DESIGN_NAME = rutherm_ctrl
export PLATFORM = sky130hd

flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(flow_dir)/../rtl/rutherm_ctrl.sv
export SDC_FILE = $(flow_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# the routing repairs at these two corners of the kit's Liberty, and the flow bench times ss_n40C_1v60 as well
liberty_dir = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# the stock choice of port buffer is a delay cell, clkdlybuf4s15_1
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4
