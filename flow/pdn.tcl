# Power grid for a small block

# Connect the cells
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Rails on Metal1, straps and pins on Metal4
# The kit's grid needs TopMetal straps 75.6 um apart, wider than this block.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.0} -pitch {15.0} -offset {5.0}
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
