CIC3_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = cic3
export PLATFORM    = ihp-sg13g2

# sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(abspath $(CIC3_DIR)/../../rtl/cic3.sv)
export SDC_FILE      = $(CIC3_DIR)/constraint.sdc

# the platform's slow and fast liberty: the stock flow repairs only the corners it times
export CORNERS = slow fast

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# the liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# hold repair margin
export HOLD_SLACK_MARGIN = 0.1

# tracks on the cells' 0.48 x 0.42 grid: the platform's miss it and slow the router
export MAKE_TRACKS   = $(CIC3_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CIC3_DIR)/fastroute.tcl

# no decap cells, which break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# slack of each corner for the bench
export POST_FINAL_REPORT_TCL = $(CIC3_DIR)/corner_slack.tcl

export OR_SEED = 1
