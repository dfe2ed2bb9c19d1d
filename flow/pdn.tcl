# global connections, as in the platform's grid
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VDD} -pin_pattern {^VDDPE$}
add_global_connection -net {VDD} -pin_pattern {^VDDCE$}
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VSS} -pin_pattern {^VSSE$}
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# pdngen lays stripes along a layer's preferred direction, and Metal5 is horizontal in the
# kit's LEF. The layer is turned upright for pdngen alone and turned back once it has run,
# so the routing layers keep the kit's directions.
[[ord::get_db_tech] findLayer Metal5] setDirection VERTICAL
proc restore_strap_layer {args} {
    [[ord::get_db_tech] findLayer Metal5] setDirection HORIZONTAL
    trace remove execution pdngen leave restore_strap_layer
}
trace add execution pdngen leave restore_strap_layer

# rails and upright straps over the whole core height, no ring
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal5}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {Metal5} -width {2.0} -pitch {28.8} -spacing {12.4} -offset {4.8} \
  -starts_with POWER
add_pdn_connect -grid {grid} -layers {Metal1 Metal5}
