export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM = ihp-sg13g2

GOOLNA_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
GOOLNA_ROOT := $(abspath $(GOOLNA_FLOW)/..)

export VERILOG_FILES = $(GOOLNA_ROOT)/rtl/sar_ctrl.sv
export GOOLNA_SDC := $(GOOLNA_FLOW)/constraint.sdc
export SDC_FILE = $(GOOLNA_SDC)
export SYNTH_HDL_FRONTEND = slang

# floorplan
# The core is fixed rather than sized from utilisation, so the platform's TopMetal stripes
# (75.6 um pitch, 13.6 um offset) reach the rails of a block this small.
export DIE_AREA = 0 0 110 110
export CORE_AREA = 20 20 90 90
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(GOOLNA_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(GOOLNA_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# timing at both cell corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair runs after the tree, with the constraints read again against the propagated
# clock, so the stock repair inside the clock tree step is skipped.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(GOOLNA_FLOW)/post_cts.tcl
