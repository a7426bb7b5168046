# caudsm_selftest on sky130hd

CAUDSM_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CAUDSM_ROOT := $(abspath $(CAUDSM_FLOW)/..)
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = caudsm_selftest
export PLATFORM = sky130hd

export VERILOG_FILES = $(CAUDSM_ROOT)/rtl/caudsm_selftest.sv
export SDC_FILE = $(CAUDSM_FLOW)/caudsm_selftest.sdc
export SYNTH_HDL_FRONTEND = slang

# Time and repair at ss 100C 1.60V and ff -40C 1.95V. Synthesis stays on the platform's tt library.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30
export CORE_MARGIN = 4

# Repair hold to 0.2 ns above zero, so that the fast corner keeps some margin after routing
export HOLD_SLACK_MARGIN = 0.2
