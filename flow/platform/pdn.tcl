# Power grid of the small block (core ~20 um, too small for the platform's TopMetal ring):
# Metal1 followpins of the rail width (tech/template.yaml rails.width 0.44) tied by vertical
# Metal4 straps, which also carry the VDD/VSS block pins.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.20} -pitch {9.60} -offset {2.40}
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
