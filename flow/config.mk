FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = foyra_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/foyra_cal.sv
export SDC_FILE = $(FLOW_DIR)/foyra_cal.sdc

# slow and fast corners, repaired and reported together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# The power ring needs a core of about 100 um with 20 um around it, far more
# than the 40 or so cells need, so the die is fixed rather than set by utilisation.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# clock tree
# The kit's Liberty limits fanout to 8, clock nets included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export HOLD_SLACK_MARGIN = 0.05

# ports
# The macro drives cmp, en and clk from kit buffers (the SDC's driving cells), and a
# second input buffer on cmp cost 0.14 ns of the comparator's half period.
export BUFFER_PORTS_ARGS = -outputs

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells break rule M1.b in the kit's DRC deck, so rows are filled with fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export OR_SEED = 1
