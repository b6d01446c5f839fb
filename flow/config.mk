# The controller (rtl/sram_ctrl.sv) through the stock OpenROAD flow on sky130hd. flow/run.sh passes
# this file to the flow as DESIGN_CONFIG.

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = sram_ctrl
export DESIGN_NICKNAME = sram_ctrl
export PLATFORM        = sky130hd

# The stock Yosys front end reads this SystemVerilog as it is
export VERILOG_FILES = $(FLOW_DIR)/../rtl/sram_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/sram_ctrl.sdc

# A small block: about 370 cells after synthesis, 76 ports
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
