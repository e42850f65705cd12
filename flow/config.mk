# CODE register and trim engine through the stock flow on sky130hd
LOGIC_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY_HOME = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tdc_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(LOGIC_HOME)/rtl/code_register.sv \
                       $(LOGIC_HOME)/rtl/trim_engine.sv \
                       $(LOGIC_HOME)/rtl/tdc_logic.sv
export SDC_FILE = $(LOGIC_HOME)/flow/constraint.sdc

export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_HOME)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_HOME)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
