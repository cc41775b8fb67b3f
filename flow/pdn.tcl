# yelta_sequencer's own power grid: the block is to sit inside the chopped macro, whose rings (as
# yelta's) run on Metal3 to Metal5, so it carries a Metal4/Metal5 ring of its own with its pins on
# both layers, and the cells' Metal1 rails. The platform's grid is a chip's (TopMetal1 and TopMetal2
# rings, stripes every 75.6 um), which stops with PDN-0185 on a core this small (doc/failures.rst)
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4 Metal5}
# 1.5 um wide, 0.6 um apart, 1 um off the core: within CORE_MARGIN of flow/config.mk
add_pdn_ring -grid {grid} -layers {Metal4 Metal5} -widths {1.5} -spacings {0.6} -core_offsets {1.0}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
pdngen
