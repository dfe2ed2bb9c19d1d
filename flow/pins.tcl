# top edge left to right, left edge top to bottom, each set spread evenly over its edge
set top_pins {CLK RST_N EN SEL[0] SEL[1] PHASE RDY}
set left_pins {S[0] S[1] S[2] S[3] PDB PH}

set block [ord::get_db_block]
set die [$block getDieArea]
set width [ord::dbu_to_microns [$die dx]]
set height [ord::dbu_to_microns [$die dy]]

# Metal2 pins on vertical tracks, Metal3 pins on horizontal ones, as tracks.tcl lays them
set x_pitch 0.48
set y_pitch 0.42
set pin_length 0.72
set pin_width 0.2

proc on_track {value pitch} {
    return [format %.2f [expr {round($value / $pitch) * $pitch}]]
}

set slot [expr {$width / [llength $top_pins]}]
foreach name $top_pins {
    set x [on_track [expr {([lsearch -exact $top_pins $name] + 0.5) * $slot}] $x_pitch]
    place_pin -pin_name $name -layer Metal2 -location [list $x $height] \
        -pin_size [list $pin_width $pin_length] -force_to_die_boundary
}

set slot [expr {$height / [llength $left_pins]}]
foreach name $left_pins {
    set y [on_track [expr {$height - ([lsearch -exact $left_pins $name] + 0.5) * $slot}] $y_pitch]
    place_pin -pin_name $name -layer Metal3 -location [list 0 $y] \
        -pin_size [list $pin_length $pin_width] -force_to_die_boundary
}
