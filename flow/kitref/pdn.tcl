# Power grid for small blocks

# supply nets
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# The platform's met4 straps sit 27.14 um apart from an offset of 13.57 um and do not fit a core
# narrower than about 30 um. Straps every 10.88 um fit a single row slice and still serve a larger
# block, with the supply pins on met4.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met4}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {5.44} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {10.880} -offset {2.720}
add_pdn_connect -grid {grid} -layers {met1 met4}
