# Sequencer flow settings

SEQUENCER_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SDC_FILE      = $(SEQUENCER_ROOT)/flow/constraint.sdc

# Time both Liberty corners in every step
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# The core's corners sit on the 0.48 um site pitch and the 3.78 um row pitch
# (292 sites by 36 rows), and the margin leaves room for the kit's TopMetal
# supply ring.
export DIE_AREA      = 0 0 175.68 175.14
export CORE_AREA     = 17.76 18.90 157.92 154.98
export PLACE_DENSITY = 0.60

# Tracks on the cells' own grid
export MAKE_TRACKS   = $(SEQUENCER_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_ROOT)/flow/fastroute.tcl

# Clock tree
# The kit's Liberty limits fan-out to 8, clock nets included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Timing repair
export HOLD_SLACK_MARGIN = 0.02
export TNS_END_PERCENT   = 100

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Short clock branches at the analog ports, then the timing repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_ROOT)/flow/clock_branches.tcl
