flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
project_dir := $(patsubst %/,%,$(dir $(flow_dir)))

export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(project_dir)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/pll_ctrl.sdc

# abc would otherwise take the first period in the SDC, which is clk_ref's
export ABC_CLOCK_PERIOD_IN_PS = 1890

# results stay out of the installed flow, and two threads leave the other cores to the benches
export WORK_HOME ?= $(project_dir)/build/flow
export NUM_CORES ?= 2

# both corners repaired in one OpenROAD run
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# the Liberty fanout limit of 8 binds the clock tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS = $(flow_dir)/make_tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# fill without the decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
