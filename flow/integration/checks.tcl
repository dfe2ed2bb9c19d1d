source [file join [file dirname [info script]] .. worst_slack.tcl]

define_corners slow fast
foreach corner {slow fast} {
    foreach file $::env(AKENO_[string toupper $corner]_LIBS) {
        read_liberty -corner $corner $file
    }
}
read_db $::env(AKENO_ODB)
read_sdc $::env(AKENO_SDC)
read_spef $::env(AKENO_SPEF)
set_propagated_clock [all_clocks]

if {![check_setup -verbose -no_clock -multiple_clock -loops -generated_clocks]} {
    error "check_setup found unclocked registers, clock conflicts or loops"
}

# the analog ports carry no timing, and are the only ports left without delays
sta::redirect_string_begin
check_setup -verbose -no_input_delay -no_output_delay -unconstrained_endpoints
set report [sta::redirect_string_end]
foreach line [split $report "\n"] {
    if {[string match "Warning:*" $line] || [string trim $line] eq ""} {
        continue
    }
    if {[lsearch -exact $::env(AKENO_ANALOG) [string trim $line]] < 0} {
        error "check_setup: [string trim $line] has no delay or is unconstrained"
    }
}

# worst setup and hold slack of each corner
foreach corner {slow fast} {
    foreach side {max min} {
        lassign [worst_slack $corner $side "" -group_path_count 1] worst endpoint
        puts [format "slack %s %s %.4f %s" $corner $side $worst $endpoint]
    }
    report_checks -path_delay min_max -scenes $corner -group_path_count 4 > $::env(AKENO_REPORTS)/timing_$corner.rpt
}

# worst slack of the paths that pass through the macro's pins
foreach corner {slow fast} {
    foreach side {max min} {
        set worst [lindex [worst_slack $corner $side "through the macro" -through [get_pins u_akeno/*] \
                               -group_path_count 100] 0]
        puts [format "macro_slack %s %s %.4f" $corner $side $worst]
    }
    report_checks -through [get_pins u_akeno/*] -path_delay min_max -scenes $corner -group_path_count 8 \
        > $::env(AKENO_REPORTS)/macro_timing_$corner.rpt
}

# the macro's timing arcs take part: a path ends at each input and starts at RDY
foreach pin {RST_N EN SEL0 SEL1 PHASE} {
    if {[llength [find_timing_paths -to u_akeno/$pin -scenes slow]] == 0} {
        error "no timed path ends at the macro's $pin"
    }
}
if {[llength [find_timing_paths -through u_akeno/RDY -scenes slow]] == 0} {
    error "no timed path passes the macro's RDY"
}

# the router's checker on the final layout, fill cells included
drt::check_drc -output_file $::env(AKENO_REPORTS)/final_drc.rpt
