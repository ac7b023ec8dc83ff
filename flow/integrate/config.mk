INTEGRATE_DIR := $(abspath $(dir $(realpath $(lastword $(MAKEFILE_LIST)))))
SOUTIA_DIR    := $(abspath $(INTEGRATE_DIR)/../..)

# DESIGN
export DESIGN_NAME        = soutia_top
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(INTEGRATE_DIR)/soutia_top.sv $(SOUTIA_DIR)/layout/soutia.v
export SDC_FILE           = $(INTEGRATE_DIR)/soutia_top.sdc
export SYNTH_HDL_FRONTEND = slang

# MACRO
export SYNTH_BLACKBOXES    = soutia
export ADDITIONAL_LEFS     = $(SOUTIA_DIR)/build/lef/soutia.lef
export ADDITIONAL_GDS      = $(SOUTIA_DIR)/build/layout/soutia.gds
export MACRO_PLACEMENT_TCL = $(INTEGRATE_DIR)/macro.tcl

# FLOORPLAN
# The platform's ring needs 16.5 um around the core. The core leaves a column of
# rows west and east of the macro and rows south and north of it for the relay.
export DIE_AREA         = 0 0 262.08 151.20
export CORE_AREA        = 18.72 18.90 243.36 132.30
export PDN_TCL          = $(INTEGRATE_DIR)/pdn.tcl
export POST_TAPCELL_TCL = $(INTEGRATE_DIR)/relay.tcl
export PLACE_DENSITY    = 0.5

# REPAIR AFTER GLOBAL ROUTING
# Skipped, because this OpenROAD stops there with RSZ-0074 on every net that an
# INOUT macro pin drives: the pin is counted as the tree's driver and as a load.
# Port buffering and the repair after placement still run on every net.
export SKIP_INCREMENTAL_REPAIR = 1

# The macro is placed by hand, and the halo only keeps rows and cells off its edge.
export MACRO_PLACE_HALO = 2 2

# FILL
# Decap cells are left out because they break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
