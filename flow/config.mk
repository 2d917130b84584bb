# Decoder flow configuration

NICTRI_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
NICTRI_ROOT := $(abspath $(NICTRI_FLOW)/..)
NICTRI_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = nictri_decoder
export PLATFORM = ihp-sg13g2

# Sources
export VERILOG_FILES = $(NICTRI_ROOT)/rtl/nictri_decoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(NICTRI_FLOW)/nictri_decoder.sdc

# Liberty corners
# The kit's own views replace the platform's older copies, so the flow and the slack reports read the same files.
export TYP_LIB_FILES = $(NICTRI_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(NICTRI_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(NICTRI_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast

# Die
export DIE_AREA = 0 0 130 130
export CORE_AREA = 20 20 110 110
export PLACE_DENSITY = 0.6

# Clock tree
# The kit's Liberty limits fanout to 8, clock nets included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 60

# Timing repair
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(NICTRI_FLOW)/post_cts.tcl

# Routing
export MAKE_TRACKS = $(NICTRI_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(NICTRI_FLOW)/fastroute.tcl

# Fill
# The platform's list adds decap cells, which 'signoff help closing' names as a trap on this kit.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
