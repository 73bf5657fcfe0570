# Controller on the stock flow
export DESIGN_NAME = quadclock_ctrl
export DESIGN_NICKNAME = quadclock_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(QUADCLOCK_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(QUADCLOCK_ROOT)/flow/constraint.sdc

# Repair both timing corners, not only the default one
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Small block, low density for an easy route. At 35 % and 0.6 the detailed route started from
# 726 violations and took 6.6 CPU minutes; at 25 % and 0.5 it starts from 556 and takes 3.8.
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.5

# Fanout limit of 8 in the kit's Liberty binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Smallest clock buffer. Each one drives eight sinks at most, and most of the tree sits behind
# clock gates, so a larger cell only adds the power of its own internal nodes.
export CTS_BUF_LIST = sg13g2_buf_2

# Tracks on the cells' own grid, which routes in a third of the time
export MAKE_TRACKS = $(QUADCLOCK_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(QUADCLOCK_ROOT)/flow/fastroute.tcl
