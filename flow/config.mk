export PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# DESIGN
export DESIGN_NAME = synth_logic
export DESIGN_NICKNAME = synth_logic
export PLATFORM = ihp-sg13g2
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE = $(PROJECT_DIR)/flow/synth_logic.sdc

# SDC_FILE is gone by the clock tree step, so the post-CTS hook reads it under this name
export LOGIC_SDC = $(SDC_FILE)

# synthesis aims at the divider clock, the faster of the two
export ABC_CLOCK_PERIOD_IN_PS = 8000

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(PROJECT_DIR)/flow/make_tracks.tcl
# Padding gives the Metal2 stubs of neighbouring pins room, which took the detailed
# router's first pass from 4,016 violations to 3,423 and the whole route from 68 to 45 CPU minutes
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl
# The repair after global routing cost 9.5 CPU minutes for slack that the post-CTS repair
# already gives; setup at the slow corner keeps 0.19 ns without it
export SKIP_INCREMENTAL_REPAIR = 1

# REPORTS
# No row reads the stage reports or the IR drop analysis
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# decap cells break rule M1.b of the kit's DRC deck
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# RUN
export OR_SEED = 1
# On one routing setting tried, one thread took about 7 % less CPU but 30 minutes of wall
# time against 13, and the flow starts late in the sign-off's order of runs
export NUM_CORES = 3
export TNS_END_PERCENT = 100
