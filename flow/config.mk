# =============================================================================
# config.mk  sequencer through the stock ORFS flow
# =============================================================================

SEQ_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
SEQ_ROOT := $(abspath $(SEQ_FLOW)/..)
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

export DESIGN_NAME        = sawram_seq
export DESIGN_NICKNAME    = sawram_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(SEQ_ROOT)/rtl/sawram_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQ_FLOW)/sawram_seq.sdc

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

# The kit's Liberty, not the platform's older copy.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# Two delay cells on each output keep its hold after the falling edge 0.15 ns
# clear. One gave 0.1 ns and left 0.7 ns more setup slack at the slow corner.
export HOLD_SLACK_MARGIN  = 0.15
export SETUP_SLACK_MARGIN = 0.1

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------

export DIE_AREA       = 0 0 80 80
export CORE_AREA      = 10 10 70 70
export PLACE_DENSITY  = 0.6
export PDN_TCL        = $(SEQ_FLOW)/pdn.tcl
export MAKE_TRACKS    = $(SEQ_FLOW)/make_tracks.tcl

# -----------------------------------------------------------------------------
# Clock tree
# -----------------------------------------------------------------------------

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 60

# -----------------------------------------------------------------------------
# Routing and finish
# -----------------------------------------------------------------------------

export FASTROUTE_TCL = $(SEQ_FLOW)/fastroute.tcl

# Decap cells break the kit's M1.b rule, so the rows are filled with fill cells
# alone. Metal fill is left to the macro, whose grid covers the block.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

export NUM_CORES = 1
export OR_SEED   = 7
