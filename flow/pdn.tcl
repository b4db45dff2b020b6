# Power grid of the sequencer: met1 rails and one met4 strap of each supply, reaching the die edge
# The macro's own vdd and vss ring meets the two straps at the block's lower edge, so the grid has
# no met5 and its pins are the met4 straps.

add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPWR} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VGND} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VNB}
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met4}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {5.44} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -nets {VDD} -width {1.6} -pitch {40} -offset {2.62} -extend_to_boundary
add_pdn_stripe -grid {grid} -layer {met4} -nets {VSS} -width {1.6} -pitch {40} -offset {22.62} -extend_to_boundary
add_pdn_connect -grid {grid} -layers {met1 met4}
