# Power grid of a small macro: no core ring (the platform's TopMetal ring
# needs 17.5 um of margin on every side, more than either core is wide).
# Metal1 rails under the rows, Metal4 stripes across them, Metal5 stripes
# across those; the Metal5 stripes are the macro's VDD and VSS pins. The
# timer's VDD pin is wired to VDDT, behind the header, where the macro is
# placed; the always-on part's to VDD.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal5}
# rails: the cells' own 0.44 um supply lines
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
# 1.2 um stripes, a VDD and VSS pair every 20 um: a few uA of average current
# in each macro, so width is for vias and a sound pin, not for drop
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.2} -pitch {20.0} -offset {4.0}
add_pdn_stripe -grid {grid} -layer {Metal5} -width {1.2} -pitch {20.0} -offset {4.0}
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
