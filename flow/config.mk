# Stock ORFS sky130hd flow for the controller, run by flow/run.sh

FLOW_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(realpath $(FLOW_DIR)/..)
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = rufsar_ctrl
export DESIGN_NICKNAME = rufsar_ctrl
export PLATFORM = sky130hd

# The RTL is SystemVerilog (enum types, automatic functions), so Yosys reads it with read_slang
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/rufsar_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Without -noabc the adders on sky130hd come out as slow ripple chains
export SYNTH_ARGS = -noabc

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# With the default 1 um margin the pins on the right edge sit against the core's power grid on
# met3, and detailed routing spent several stubborn-tile passes on those spacing errors
export CORE_MARGIN = 4

# The clock tree runs in every cycle and took 40% of the power. Latency is not balanced with
# delay buffers across the clock gates (hold is repaired on the data paths instead), no dummy
# loads are placed, and sinks are clustered wider, so fewer leaf buffers switch.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load -delay_buffer_derate 0 \
  -sink_clustering_size 30 -sink_clustering_max_diameter 100

# Repair against the corners that timing is judged at, not the typical library alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair setup past zero, because the final STA uses the kit's worst-case RC rules, not the flow's
export SETUP_SLACK_MARGIN = 0.5

export OR_SEED = 1
