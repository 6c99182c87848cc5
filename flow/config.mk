export DESIGN_NAME = tap_control
export DESIGN_NICKNAME = tap_control
export PLATFORM = sky130hd

TAP_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
TAP_LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(abspath $(TAP_FLOW_DIR)/../rtl/tap_control.sv)
export SDC_FILE = $(TAP_FLOW_DIR)/tap_control.sdc

# both liberty corners, timed and repaired at every step
export CORNERS = slow fast
export SLOW_LIB_FILES = $(TAP_LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(TAP_LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# a 40 um die stops the power grid, which needs room for its met5 straps
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55

# ports are left unbuffered, because a buffer at each end adds two stages that do not fit
# into the break-before-make budget at the slow corner
export DONT_BUFFER_PORTS = 1

# the stock report has one worst slack over both corners
export POST_FINAL_REPORT_TCL = $(TAP_FLOW_DIR)/corner_slack.tcl
