# ==============================================================================
# config.mk                ORFS settings of the trim logic
# ==============================================================================

export PROJECT_ROOT    ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
export PDK_ROOT        ?= /opt/pdk
export KIT_LIB_DIR      = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ---------------------------------------------------------------- design

export DESIGN_NAME        = ldo_trim
export DESIGN_NICKNAME    = ldo_trim
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/ldo_trim.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/ldo_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform reads ABC's period from the SDC's text, which names the period
# by a variable here, so it is given in ps.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# ---------------------------------------------------------------- corners
# The kit's own Liberty, so that the flow repairs against the views that the
# slack figures are read from. Repair sees both corners at once.

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# ---------------------------------------------------------------- floorplan and place

export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.6

# The switch drivers stay sg13g2_buf_1 and drive the SW ports directly, so
# only the inputs get port buffers.
export PRE_FLOORPLAN_TCL = $(PROJECT_ROOT)/flow/keep_drivers.tcl
export BUFFER_PORTS_ARGS = -inputs

# ---------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8 holds in the tree as well.

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---------------------------------------------------------------- route
# The stock tracks miss the cells' 0.48 um by 0.42 um grid.

export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
