# Power grid of the sequencer block
# The cells' VDD is the switched supply VDDL, and the block's power pin takes
# that name, so the macro wires it by name to the supply cell's header.
add_global_connection -net {VDDL} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDDL} -ground {VSS}

# Rails, and one strap pair on TopMetal1 that runs to the die's edges
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.2} -spacing {4.0} -pitch {24.0} \
  -offset {8.0} -number_of_straps {1} -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
