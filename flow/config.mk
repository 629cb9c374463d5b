export DESIGN_NAME = controller
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/controller.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# kit half adders make each ring counter a ripple chain, too slow for the ring clocks
export ADDER_MAP_FILE :=

# abc takes the period in ps, where the flow would pass the SDC's first period in ns
export ABC_CLOCK_PERIOD_IN_PS = 3500

# slow for setup and fast for hold; the flow repairs both
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# repair aims past zero, because routing and extraction take part of the slack back
export SETUP_SLACK_MARGIN = 0.3
export HOLD_SLACK_MARGIN = 0.1

# a sparse core leaves the detailed router fewer shorts to clear on met1
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45
