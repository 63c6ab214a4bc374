# ==============================================================================
# config.mk   ORFS settings of the control logic
# ==============================================================================

# run through flow/run_flow.py, which sets PROJECT_ROOT, WORK_HOME and the clock periods

export DESIGN_NAME     = ampquadlo_ctrl
export DESIGN_NICKNAME = ampquadlo_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Synthesis takes its clock from here because the SDC reads the period from the environment.
export ABC_CLOCK_PERIOD_IN_PS = $(shell echo "$(REF_PERIOD_NS) * 1000" | bc)

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The kit's Liberty is a later revision than the platform's copy, and synthesis
# maps to its typical view.
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.10
export SETUP_SLACK_MARGIN = 0.05

# ------------------------------------------------------------------------------
# Routing and finish
# ------------------------------------------------------------------------------

# The platform's tracks miss the cells' grid.
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Decap cells placed as fill break the detailed router's rules, so only fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
