# ---------------------------------------------------------------------------
# mdac_ctrl: design configuration for the kit's stock OpenROAD flow
# ---------------------------------------------------------------------------
# MDAC_ROOT (the project's root) comes from flow/run.sh.

# ---- design ----------------------------------------------------------------
export DESIGN_NAME        = mdac_ctrl
export DESIGN_NICKNAME    = mdac_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(MDAC_ROOT)/rtl/mdac_ctrl.sv
export SDC_FILE           = $(MDAC_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- corners: the kit's slow and fast Liberty --------------------------------
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1                 # ns: the flow repairs past zero, a margin for OpenSTA alone
export SETUP_SLACK_MARGIN = 0.1

# ---- floorplan -------------------------------------------------------------
export DIE_AREA   = 0 0 100 100                 # um: the core ring needs 17.5 um a side
export CORE_AREA  = 20 20 80 80                 # 60 um square: the stock TopMetal straps missed a 40 um one
export MAKE_TRACKS = $(MDAC_ROOT)/flow/make_tracks.tcl

# ---- clock tree ------------------------------------------------------------
export CTS_CLUSTER_SIZE = 8                     # Liberty fanout limit of 8
export CTS_BUF_DISTANCE = 100                   # um between the root buffers (50 to 200 served on this kit)

# ---- routing and fill ------------------------------------------------------
export FASTROUTE_TCL = $(MDAC_ROOT)/flow/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2  # no decaps: clean before detailed routing
