export DESIGN_NAME = sram_seq
export PLATFORM    = ihp-sg13g2

SEQ_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQ_ROOT := $(abspath $(SEQ_FLOW)/..)

# The flow starts from the project's own synthesis (rtl/synth.tcl, make seq), so the
# instantiated clock gates, latches, delay cells and output gates reach it unchanged
export VERILOG_FILES       = $(SEQ_ROOT)/rtl/sram_seq.sv
export SYNTH_NETLIST_FILES = $(SEQ_ROOT)/build/seq/sram_seq.v
export SDC_FILE            = $(SEQ_FLOW)/constraint.sdc
export SEQ_FLOW_SDC        = $(SEQ_FLOW)/constraint.sdc

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# The power ring and the TopMetal stripes need a core of 100 um
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export MAKE_TRACKS   = $(SEQ_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_FLOW)/fastroute.tcl
export PRE_FLOORPLAN_TCL = $(SEQ_FLOW)/pre_floorplan.tcl

# PLACEMENT
export PLACE_DENSITY = 0.85
export TNS_END_PERCENT = 100

# Ports are not buffered. Every output but RDY, which has its own buffer, goes to a level
# shifter in the macro and no check times it, so a sg13g2_buf_1 there only adds current.
export DONT_BUFFER_PORTS = 1

# Placement is not timing driven. The clocks stay ideal until pre_cts.tcl reads the
# constraints again, so the pin setup paths look 0.4 ns short and the placer puts
# buffers on the chain's nets.
export GPL_TIMING_DRIVEN = 0

# Pin swapping and cloning would move the pins that the mode-flag data checks name
export SKIP_PIN_SWAP = 1
export SKIP_GATE_CLONING = 1

# CLOCK TREE
# Built by hand in pre_floorplan.tcl. Liberty's fanout limit of 8 holds for the clock
# nets too, and should the tree builder take a net, it keeps to it.
export PRE_CTS_TCL = $(SEQ_FLOW)/pre_cts.tcl
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.02
export SETUP_SLACK_MARGIN = 0.01

# The repair after global routing is skipped. Its wire estimates put the gating check of
# ready about 0.07 ns below the routed figure, and it adds buffers for that.
export SKIP_INCREMENTAL_REPAIR = 1

# ROUTING AND FILL
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export MAX_REPAIR_ANTENNAS_ITER_DRT = 3
