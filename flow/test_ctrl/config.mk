# test_ctrl on the stock sky130hd flow
export DESIGN_NAME = test_ctrl
export DESIGN_NICKNAME = test_ctrl
export PLATFORM = sky130hd

TEST_CTRL_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(TEST_CTRL_DIR)/../..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/test_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TEST_CTRL_DIR)/constraint.sdc

# The platform's adder map leaves the counter's unused half-adder output as a
# net with no load, which no extraction annotates.
export ADDER_MAP_FILE :=

# ABC reads this in ps. Without it the flow would scrape a period from the SDC.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# Slow and fast corners
# These are the sky130hd corners that signoff's own block timing uses by
# default (ss_100C_1v60, ff_n40C_1v95); the platform itself carries only tt.
STD_CELL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STD_CELL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(STD_CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Parasitics for our own timing of the routed design, max RC at slow and min at fast
RCX_RULES_DIR = $(PDK_ROOT)/sky130A/libs.tech/openlane
export SLOW_RCX_RULES = $(RCX_RULES_DIR)/rules.openrcx.sky130A.max.calibre
export FAST_RCX_RULES = $(RCX_RULES_DIR)/rules.openrcx.sky130A.min.calibre

# Floorplan
# Eight flops and their logic synthesise to about 330 um2. A 40 um square
# core is the smallest that still holds a VDD and a VSS strap of the
# platform's met4 and met5 grid (pitch 27 um), and the 10 um ring leaves
# room for the pins.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50

# Timing repair
# The stock repair after the tree is replaced by our own step, which sources
# the SDC again once the clock is propagated.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TEST_CTRL_DIR)/post_cts.tcl
export TEST_CTRL_SDC = $(TEST_CTRL_DIR)/constraint.sdc
