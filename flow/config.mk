# ASHREF trim decoder in the stock flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = ashref_trimdec
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/ashref_trimdec.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at the slow and fast corners of the kit's own Liberty, which sign-off also reads,
# in place of the platform's older copy.
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The platform's ring and TopMetal straps need a core of about 55 um on a side.
export CORE_UTILIZATION = 15
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# routing and fill
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export USE_FILL = 1

# Fill with plain fill cells only, because the decap cells break M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
