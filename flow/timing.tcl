# Worst setup and hold slack of a netlist at one timing corner, in OpenSTA

foreach name {TIMING_LIBERTY TIMING_VERILOG TIMING_TOP TIMING_SDC TIMING_OUT} {
    if {![info exists ::env($name)]} {
        puts stderr "timing: $name is not set"
        exit 1
    }
}

read_liberty $::env(TIMING_LIBERTY)
read_verilog $::env(TIMING_VERILOG)
link_design $::env(TIMING_TOP)
if {[info exists ::env(TIMING_SPEF)]} {
    read_spef $::env(TIMING_SPEF)
}
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

set out [open $::env(TIMING_OUT) w]
puts $out "endpoints [sta::endpoint_count]"
puts $out "setup_slack_ns [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts $out "hold_slack_ns [sta::time_sta_ui [sta::worst_slack_cmd min]]"
close $out
