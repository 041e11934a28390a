# flow/pdn.tcl: power grid of the array. met1 rails on every row (the cells' VPWR and VGND), met4
# and met5 straps 10 um apart, each layer joined to the one above. The platform's 27 um pitch left
# no strap in the 27 um wide core of the first block we routed (PDN-0185).
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^(VPWR|VPB)$} -power
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^(VGND|VNB)$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {block} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {block} -layer {met1} -width {0.48} -followpins
add_pdn_stripe -grid {block} -layer {met4} -width {1.6} -pitch {10.0} -offset {2.5}
add_pdn_stripe -grid {block} -layer {met5} -width {1.6} -pitch {10.0} -offset {2.5}
add_pdn_connect -grid {block} -layers {met1 met4}
add_pdn_connect -grid {block} -layers {met4 met5}
