INTEGRATE_DIR := $(abspath $(dir $(realpath $(lastword $(MAKEFILE_LIST)))))
SOUTIA_DIR    := $(abspath $(INTEGRATE_DIR)/../..)

# DESIGN
export DESIGN_NAME        = soutia_top
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(INTEGRATE_DIR)/soutia_top.sv $(INTEGRATE_DIR)/soutia_blackbox.v
export SDC_FILE           = $(INTEGRATE_DIR)/soutia_top.sdc
export SYNTH_HDL_FRONTEND = slang

# MACRO
export SYNTH_BLACKBOXES    = soutia
export ADDITIONAL_LEFS     = $(SOUTIA_DIR)/build/lef/soutia.lef
export ADDITIONAL_GDS      = $(SOUTIA_DIR)/build/layout/soutia.gds
export MACRO_PLACEMENT_TCL = $(INTEGRATE_DIR)/macro.tcl
export PRE_FLOORPLAN_TCL   = $(INTEGRATE_DIR)/analog.tcl

# FLOORPLAN
# The platform's ring needs 16.5 um around the core.
export DIE_AREA         = 0 0 248.64 151.20
export CORE_AREA        = 18.72 18.90 229.92 132.30
export PDN_TCL          = $(INTEGRATE_DIR)/pdn.tcl
export DONT_BUFFER_PORTS = 1
export PLACE_DENSITY    = 0.5

# The macro is placed by hand, and the halo only keeps rows and cells off its edge.
export MACRO_PLACE_HALO = 2 2

# FILL
# Decap cells are left out because they break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
