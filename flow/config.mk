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
# Thirteen rows of 60 sites hold the synthesised 680 um2 at about half
# utilisation, with room for the clock tree and the hold buffers. The block is
# tall and narrow to stand beside the analog part of the macro, and the margin
# east of the rows leaves the pins a clear way in.
export PRE_FLOORPLAN_TCL = $(SOUTIA_DIR)/flow/keep_delays.tcl
export DIE_AREA      = 0 0 32.16 51.66
export CORE_AREA     = 1.44 1.26 30.24 50.40
export PDN_TCL       = $(SOUTIA_DIR)/flow/pdn.tcl
export IO_CONSTRAINTS = $(SOUTIA_DIR)/flow/io.tcl

# CLOCK TREE
# The kit's Liberty limits every fanout to 8, clock nets included.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.05

# FILL
# Decap cells are left out because they break rule M1.b. Metal fill is left to the
# chip, since the macro runs its own supply straps over the block.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 0
