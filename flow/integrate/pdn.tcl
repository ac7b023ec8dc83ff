# GLOBAL CONNECTIONS
# The macro's VDD and VSS pins join the nets by name like every cell's.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# CHIP GRID
# The platform's ring and straps, with the TopMetal2 straps closer, so that
# several pairs cross the macro.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
    -core_offsets {4.5} -connect_to_pads
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
    -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {75.6} -offset {13.600} \
    -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.200} -pitch {24.0} -offset {8.0} \
    -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}

# MACRO
# The TopMetal2 straps drop their vias on the macro's TopMetal1 supply straps.
define_pdn_grid -macro -name {soutia} -cells {soutia} -voltage_domains {CORE} -halo {2.0 2.0 2.0 2.0}
add_pdn_connect -grid {soutia} -layers {TopMetal1 TopMetal2}
