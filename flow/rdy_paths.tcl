package require json

foreach file $::env(AKENO_LIBERTY) {
    read_liberty $file
}
read_verilog $::env(AKENO_VERILOG)
link_design $::env(AKENO_TOP)
if {$::env(AKENO_SPEF) ne ""} {
    read_spef $::env(AKENO_SPEF)
}

# ideal edges at every input, no derate and no source latency, so that an arrival at RDY is the delay
# from the pin's edge
create_clock -name CLK -period 50 [get_ports $::env(AKENO_CLOCK)]
set_propagated_clock [all_clocks]
set_clock_latency -source 0 [all_clocks]
set_input_transition 0 [all_inputs]
set_output_delay 0 -clock CLK [get_ports RDY]
set_timing_derate -early 1.0
set_timing_derate -late 1.0

# the arrival at RDY of the earliest (min) or latest (max) path from the startpoints, and RDY's slew
# on that path; the report's JSON gives the slew but only four digits of the arrival
proc rdy_path {side edge from} {
    set ends [find_timing_paths -path_delay $side -from $from -${edge}_to [get_ports RDY]]
    if {[llength $ends] != 1} {
        error "[llength $ends] $side paths to RDY $edge"
    }
    set arrival [[lindex $ends 0] data_arrival_time]
    sta::redirect_string_begin
    report_checks -path_delay $side -from $from -${edge}_to [get_ports RDY] -format json
    set checks [dict get [json::json2dict [sta::redirect_string_end]] checks]
    set last [lindex [dict get [lindex $checks 0] source_path] end]
    if {[llength $checks] != 1 || [dict get $last pin] ne "RDY"} {
        error "the $side path report to RDY $edge does not end at RDY"
    }
    return [list [expr {$arrival * 1e9}] [expr {[dict get $last slew] * 1e9}]]
}

proc report_paths {pin from} {
    foreach load $::env(AKENO_LOADS) {
        set_load $load [get_ports RDY]
        foreach side $::env(AKENO_SIDES) {
            foreach edge {rise fall} {
                lassign [rdy_path $side $edge $from] arrival slew
                puts [format "path %s %s %s %s %.9f %.9f" $pin $side $edge $load $arrival $slew]
            }
        }
    }
}

# CLK's paths start at the registers while the data pins have no input delay, so none starts there
report_paths $::env(AKENO_CLOCK) [get_clocks CLK]

foreach pin $::env(AKENO_DATA_PINS) {
    set_input_delay 0 -clock CLK [get_ports $pin]
}
foreach pin $::env(AKENO_DATA_PINS) {
    report_paths $pin [get_ports $pin]
}
puts "paths done"
