# GLOBAL CONNECTIONS
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# BLOCK GRID
# No ring and nothing on TopMetal1 or TopMetal2: the macro's own straps run there
# and join this grid through the Metal5 straps, which are the block's supply pins.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal5}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.2} -pitch {18.24} -offset {4.32} -spacing {2.0}
add_pdn_stripe -grid {grid} -layer {Metal5} -width {1.6} -pitch {18.9} -offset {4.0} -spacing {2.0}
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
