#!/usr/bin/env tclsh
# Known-answer tests of the flow report

source [file join [file dirname [info script]] .. flow report.tcl]

set scratch [file join /tmp flow_report_test_[pid]]
file delete -force $scratch
file mkdir $scratch
set failures 0

proc write_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc expect {label expected script} {
    if {[catch {uplevel 1 $script} result]} {
        set result "error: $result"
    }
    if {$result ne $expected} {
        puts "FAIL $label: got $result, expected $expected"
        incr ::failures
    } else {
        puts "ok   $label"
    }
}

proc expect_error {label script} {
    if {![catch {uplevel 1 $script} result]} {
        puts "FAIL $label: gave $result, expected an error"
        incr ::failures
    } else {
        puts "ok   $label"
    }
}

# Detailed router's DRC report, in the router's own format
set three [write_file drc_three.rpt [join {
    "violation type: Short"
    "\tsrcs: net:_07_ net:net8"
    "\tbbox = (22.7000, 12.3400) - (22.8400, 12.4800) on Layer met1"
    "violation type: Metal Spacing"
    "\tsrcs: net:_30_ net:VSS"
    "\tbbox = (14.1000, 19.2250) - (14.1800, 19.3100) on Layer met2"
    "violation type: Cut Spacing"
    "\tsrcs: net:_09_"
    "\tcomment: same net"
    "\tbbox = (15.7200, 18.8550) - (15.8000, 19.2250) on Layer via1"
    ""} \n]]
expect "three violations" 3 {flow_report::route_violations $three}
expect "clean report" 0 {flow_report::route_violations [write_file drc_clean.rpt ""]}
expect_error "missing report" {flow_report::route_violations [file join $scratch none.rpt]}
expect_error "garbled report" {
    flow_report::route_violations [write_file drc_garbled.rpt "Total violations: 3\n"]
}

# Router metrics: the final count, never one of its iterations
set final_last [write_file final_last.json \
    "{\n  \"detailedroute__route__drc_errors__iter:3\": 5,\n  \"detailedroute__route__drc_errors\": 2\n}\n"]
set final_first [write_file final_first.json \
    "{\n  \"detailedroute__route__drc_errors\": 2,\n  \"detailedroute__route__drc_errors__iter:3\": 5\n}\n"]
expect "final count after iterations" 2 {
    flow_report::route_metric $final_last detailedroute__route__drc_errors
}
expect "final count before iterations" 2 {
    flow_report::route_metric $final_first detailedroute__route__drc_errors
}
expect_error "metric missing" {
    flow_report::route_metric [write_file no_metric.json "{\"other\": 1}\n"] \
        detailedroute__route__drc_errors
}

# Antenna counts: the final check, which is the last one logged
set repaired [write_file repaired.log [join {
    "[INFO ANT-0002] Found 4 net violations."
    "[INFO ANT-0001] Found 6 pin violations."
    "[INFO ANT-0002] Found 0 net violations."
    ""} \n]]
set worsened [write_file worsened.log [join {
    "[INFO ANT-0002] Found 0 net violations."
    "[INFO ANT-0002] Found 4 net violations."
    ""} \n]]
expect "antenna repaired" 0 {flow_report::antenna_violations $repaired}
expect "antenna worsened" 4 {flow_report::antenna_violations $worsened}
expect_error "antenna count missing" {
    flow_report::antenna_violations [write_file no_antenna.log "routing done\n"]
}

# Slack lines
set negative [write_file negative.txt "endpoints 12\nsetup_slack_ns -1.25\nhold_slack_ns 0.5\n"]
expect "setup and hold in place" {-1.25 0.5} {
    set values [flow_report::read_slacks $negative]
    list [dict get $values setup_slack_ns] [dict get $values hold_slack_ns]
}
expect_error "hold missing" {
    flow_report::read_slacks [write_file no_hold.txt "endpoints 12\nsetup_slack_ns 3\n"]
}
expect_error "garbled slack" {
    flow_report::read_slacks [write_file garbled.txt "endpoints 12\nsetup_slack_ns 3 ns\nhold_slack_ns 1\n"]
}
expect_error "unconstrained" {
    flow_report::read_slacks [write_file open.txt "endpoints 12\nsetup_slack_ns 1e+30\nhold_slack_ns 1\n"]
}
expect_error "no endpoint" {
    flow_report::read_slacks [write_file empty.txt "endpoints 0\nsetup_slack_ns 3\nhold_slack_ns 1\n"]
}

# OpenSTA on two wires from input to output ports, which have no delay. Each
# path's setup slack is the period less both port delays, and its hold slack
# is their sum, so the worst of each is known.
set liberty [file join $flow_report::libraries sky130_fd_sc_hd__tt_025C_1v80.lib]
set wires [write_file wires.v [join {
    "module wires (clk, a, b, ya, yb);"
    "  input clk, a, b;"
    "  output ya, yb;"
    "  assign ya = a;"
    "  assign yb = b;"
    "endmodule"
    ""} \n]]

foreach {label delay_a delay_b} {"a is longer" 3 1 "b is longer" 1 3} {
    set sdc [write_file wires.sdc [join [list \
        "create_clock -name clk -period 10 \[get_ports clk\]" \
        "set_input_delay $delay_a -clock clk \[get_ports a\]" \
        "set_output_delay 2 -clock clk \[get_ports ya\]" \
        "set_input_delay $delay_b -clock clk \[get_ports b\]" \
        "set_output_delay 0.5 -clock clk \[get_ports yb\]" \
        "set_timing_derate -early 0.95" \
        "set_timing_derate -late 1.05" \
        ""] \n]]
    set setup [expr {min(10 - $delay_a - 2, 10 - $delay_b - 0.5)}]
    set hold [expr {min($delay_a + 2, $delay_b + 0.5)}]
    expect "wires, $label" [format "%.3f %.3f" $setup $hold] {
        set values [flow_report::run_timing $liberty $wires wires $sdc "" \
            [file join $scratch wires.txt]]
        format "%.3f %.3f" [dict get $values setup_slack_ns] [dict get $values hold_slack_ns]
    }
}
expect_error "timing without a clock" {
    flow_report::run_timing $liberty $wires wires [write_file none.sdc "\n"] "" \
        [file join $scratch none.txt]
}

file delete -force $scratch
puts "flow report tests: $failures failed"
exit [expr {$failures != 0}]
