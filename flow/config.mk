SOUTIA_DIR := $(abspath $(dir $(realpath $(lastword $(MAKEFILE_LIST))))..)
LIB_DIR     = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# DESIGN
export DESIGN_NAME        = soutia_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(SOUTIA_DIR)/rtl/soutia_seq.sv
export SDC_FILE           = $(SOUTIA_DIR)/flow/soutia_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export PRE_FLOORPLAN_TCL = $(SOUTIA_DIR)/flow/keep_delays.tcl
# The platform's grid puts a VDD and a VSS strap 37.8 um apart at 13.6 um into the
# core, so the core must be at least 53.6 um square. Its ring needs 16.5 um around it.
export DIE_AREA  = 0 0 90.00 94.00
export CORE_AREA = 17.28 18.90 72.00 75.60

# CLOCK TREE
# The kit's Liberty limits every fanout to 8, clock nets included.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.05

# FILL
# Decap cells are left out because they break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1
