# Decimator in the stock flow on IHP SG13G2

export DESIGN_NAME     = decimator
export DESIGN_NICKNAME = decimator
export PLATFORM        = ihp-sg13g2

export FLOW_DIR        := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES   = $(FLOW_DIR)/../rtl/decimator.sv
export SDC_FILE        = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Slack is repaired and taken at both extremes
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA        = 0 0 140 140
export CORE_AREA       = 20 20 120 120
export PLACE_DENSITY   = 0.4

# Liberty caps fanout at 8, clock tree leaves included
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells break rule M1.b
export FILL_CELLS      = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED         = 1
