# ============================================================================
# config.mk  OpenROAD flow settings of vq_testreg on ihp-sg13g2
# ============================================================================
VQ_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
VQ_ROOT     := $(patsubst %/,%,$(dir $(VQ_FLOW_DIR)))
VQ_LIB_DIR  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME     = vq_testreg
export DESIGN_NICKNAME = vq_testreg
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(VQ_ROOT)/logic/vq_testreg.sv
export SDC_FILE        = $(VQ_FLOW_DIR)/vq_testreg.sdc
export ABC_CLOCK_PERIOD_IN_PS = 100000

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The kit's own Liberty, as sign-off reads it, at both ends of VDDD.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(VQ_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(VQ_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(VQ_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The core is sized for the supply ring and one TopMetal stripe of the stock
# grid (VDD and VSS stripes 37.8 um apart), not for the cells.
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 20 20 80 80
export PLACE_DENSITY = 0.60
export MAKE_TRACKS   = $(VQ_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(VQ_FLOW_DIR)/fastroute.tcl

# ----------------------------------------------------------------------------
# Clock tree and timing repair
# ----------------------------------------------------------------------------
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1

# Port delays count from the built tree, so timing is repaired after CTS in
# POST_CTS_TCL, where the SDC is read again. SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(VQ_FLOW_DIR)/post_cts.tcl
export VQ_SDC_FILE            = $(SDC_FILE)

# ----------------------------------------------------------------------------
# Fill
# ----------------------------------------------------------------------------
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
