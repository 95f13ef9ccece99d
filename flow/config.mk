FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/..)
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = rc_cal
export DESIGN_NICKNAME = rc_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/rc_cal.sv $(PROJECT_ROOT)/rtl/rc_clock_gate.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCE)/constraint.sdc

# abc maps for the ring domain, the tighter of the two clocks
export ABC_CLOCK_PERIOD_IN_PS = 2700

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib

# floorplan
export CORE_UTILIZATION = 60
export PLACE_DENSITY = 0.72
export MAKE_TRACKS = $(FLOW_SOURCE)/make_tracks.tcl

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Buffers ahead of the ring clock's gate keep running at 250 MHz after done, so they are kept small.
# buf_2 gave 71 ps of clock-pin slew at typical, buf_1 128 ps.
export CTS_BUF_LIST = sg13g2_buf_2
# Trees are built below the four clock gates only. ref_clk itself feeds three gates and the
# two track synchroniser flops, and the stock tree with its latency-balancing buffers there ran
# at 20 MHz for good, which took the logic after done from 6.9 to 12.5 uW.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -buf_list $(CTS_BUF_LIST) -clk_nets {search_clk track_clk interval_clk count_clk}

# repair
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# route
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl
export OR_SEED = 7
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
