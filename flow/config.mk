LOGIC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = tune
export DESIGN_NICKNAME = tune
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(LOGIC_ROOT)/rtl/tune.sv $(LOGIC_ROOT)/rtl/tune_sync.sv
export SDC_FILE = $(LOGIC_ROOT)/flow/tune.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# repair at both views, not the typical one alone
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# the platform's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fillers only: decap cells placed late break the routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
