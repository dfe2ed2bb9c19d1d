# the analog ports level with the macro's pins, the converter's ports above its digital pins
set block [ord::get_db_block]
set die [$block getDieArea]
set width [ord::dbu_to_microns [$die dx]]
set height [ord::dbu_to_microns [$die dy]]

# the macro is placed after the pins, at the origin that macro.tcl takes
set macro [$block findInst u_akeno]
lassign $::env(AKENO_MACRO_ORIGIN) macro_x macro_y

proc on_track {value pitch} {
    return [format %.2f [expr {round($value / $pitch) * $pitch}]]
}

proc pin_centre {macro name} {
    set box [[lindex [[[$macro getMaster] findMTerm $name] getMPins] 0] getBBox]
    return [list [expr {([$box xMin] + [$box xMax]) / 2}] [expr {([$box yMin] + [$box yMax]) / 2}]]
}

# the macro's pins in the die, from its LEF
foreach {port side} {PAD0 left PAD1 left PAD2 left PAD3 left OUT right IBIAS right} {
    lassign [pin_centre $macro $port] x y
    set y [on_track [expr {[ord::dbu_to_microns $y] + $macro_y}] 0.42]
    set x [expr {$side eq "left" ? 0 : $width}]
    place_pin -pin_name $port -layer Metal3 -location [list $x $y] -pin_size {1.0 1.0} -force_to_die_boundary
}

foreach {port pin} {CLK CLK RST_N RST_N EN EN SEL[0] SEL0 SEL[1] SEL1 PHASE PHASE RDY RDY} {
    lassign [pin_centre $macro $pin] x y
    set x [on_track [expr {[ord::dbu_to_microns $x] + $macro_x}] 0.48]
    place_pin -pin_name $port -layer Metal2 -location [list $x $height] -pin_size {0.2 0.72} -force_to_die_boundary
}
