# Sequencer on sky130hd, for the stock ORFS Makefile

FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = annexrail_seq
export PLATFORM    = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/annexrail_seq.sv
export SDC_FILE      = $(FLOW_DIR)/annexrail_seq.sdc

# ABC takes its delay target in ps. Left alone, the flow would hand it the
# SDC's period in ns as it stands and ask for a 100 ps design.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# Timing corners
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# The block is about a hundred cells. The die is fixed at 60 um so that the met4
# and met5 straps (27 um pitch) still cross the core.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4

# Timing repair
# The stock repair after the tree is skipped and done again in post_cts.tcl,
# after the SDC has been read with the tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export ANNEXRAIL_SDC          = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.1

# Reports
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
