# Sequencer flow configuration (stock ORFS, ihp-sg13g2)
# HINREX_ROOT is the project's root, set by flow/flow.sh.
export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(HINREX_ROOT)/rtl/seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(HINREX_ROOT)/flow/seq.sdc
export HINREX_SDC         = $(SDC_FILE)

# The kit's Liberty; both library corners repaired in one session.
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES   = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES        = $(TYP_LIB_FILES)
export HOLD_SLACK_MARGIN  = 0.1   # 100 ps over sign-off's one-corner-at-a-time hold
export SETUP_SLACK_MARGIN = 0.5

# Floorplan: a few dozen cells inside the power ring.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# IHP traps (signoff help closing).
export CTS_CLUSTER_SIZE       = 8     # Liberty's fanout limit of 8 binds the tree's leaves
export CTS_CLUSTER_DIAMETER   = 50
export CTS_BUF_DISTANCE       = 100   # the root's buffers
export MAKE_TRACKS            = $(HINREX_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL          = $(HINREX_ROOT)/flow/fastroute.tcl
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2   # no decaps
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(HINREX_ROOT)/flow/post_cts.tcl

# One thread.
export NUM_CORES = 1
