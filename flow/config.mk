# faitrim_cal through the stock ORFS flow on ihp-sg13g2
FLOW_SOURCES := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_SOURCES)/..)
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = faitrim_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/faitrim_cal.sv
export SDC_FILE = $(FLOW_SOURCES)/constraint.sdc

# timing corners, from the kit's own release of the cells
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.65

# The platform's tracks miss the cells' 0.48 by 0.42 grid, which slows routing threefold.
export MAKE_TRACKS = $(FLOW_SOURCES)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCES)/fastroute.tcl

# The cells' fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair
export HOLD_SLACK_MARGIN = 0.1

# Decap cells among the fillers break the rules after routing, so only plain fill goes in.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
