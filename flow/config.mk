# ----------------------------------------------------------------------------
# config.mk : stock OpenROAD flow settings for sar_cal
# ----------------------------------------------------------------------------
PROJECT := $(abspath $(dir $(DESIGN_CONFIG))..)
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = sar_cal
export DESIGN_NICKNAME = sar_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(PROJECT)/rtl/sar_cal.sv
export SDC_FILE        = $(PROJECT)/flow/sar_cal.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The flow repairs at both ends of the supply and temperature range.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(STDCELL)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(STDCELL)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES   = $(STDCELL)/sg13g2_stdcell_typ_1p20V_25C.lib

export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree's leaves and root as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
# The platform's tracks miss the cells' grid, which slows detailed routing.
export MAKE_TRACKS   = $(PROJECT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT)/flow/fastroute.tcl

# fill, without decaps
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(PROJECT)/flow/worst_paths.tcl
