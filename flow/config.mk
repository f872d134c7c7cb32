# ---------------------------------------------------------------------------
# config.mk   ORFS configuration of sar_trim on ihp-sg13g2
# ---------------------------------------------------------------------------

export DESIGN_NAME = sar_trim
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../rtl/sar_trim.sv)
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

# The flow repairs only the corners it is given, so both extremes are named.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------

export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# The platform's tracks miss the cell grid, which slows the router.
export MAKE_TRACKS   = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# ---------------------------------------------------------------------------
# Clock tree
# ---------------------------------------------------------------------------

# Liberty limits every pin to a fanout of 8, the tree included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---------------------------------------------------------------------------
# Fill
# ---------------------------------------------------------------------------

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
