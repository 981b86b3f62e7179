#!/usr/bin/env tclsh
# Routing violations and slack of the routed predictor

namespace eval flow_report {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable libraries [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    variable corners [dict create \
        slow sky130_fd_sc_hd__ss_n40C_1v60.lib \
        fast sky130_fd_sc_hd__ff_n40C_1v95.lib]
}

proc flow_report::read_text {path} {
    if {![file isfile $path]} {
        error "missing $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Detailed router's DRC report: one "violation type" entry per violation
proc flow_report::route_violations {path} {
    set count 0
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {![regexp {^\s+(srcs:|comment:|bbox = \()} $line]} {
            error "unread line in $path: $line"
        }
    }
    return $count
}

# The router's own final count, from its metrics
proc flow_report::route_metric {path key} {
    set pattern "\"$key\"\\s*:\\s*(-?\[0-9\]+)\\s*\[,\}\]"
    set matches [regexp -all -inline -- $pattern [read_text $path]]
    if {[llength $matches] != 2} {
        error "no single $key in $path"
    }
    return [lindex $matches 1]
}

# Antenna checks in the routing log, of which the last is the final one
proc flow_report::antenna_violations {path} {
    set found [regexp -all -inline -- {ANT-0002\] Found (\d+) net violations} [read_text $path]]
    if {[llength $found] == 0} {
        error "no antenna count in $path"
    }
    return [lindex $found end]
}

# Lines written by timing.tcl
proc flow_report::read_slacks {path} {
    set values [dict create]
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(endpoints|setup_slack_ns|hold_slack_ns) (\S+)$} $line -> name value]
            || ![string is double -strict $value]} {
            error "unread line in $path: $line"
        }
        dict set values $name $value
    }
    foreach name {endpoints setup_slack_ns hold_slack_ns} {
        if {![dict exists $values $name]} {
            error "no $name in $path"
        }
    }

    # OpenSTA gives about 1e30 when nothing is constrained
    if {[dict get $values endpoints] < 1} {
        error "no timed endpoint in $path"
    }
    foreach name {setup_slack_ns hold_slack_ns} {
        if {abs([dict get $values $name]) > 1e6} {
            error "$name is unconstrained in $path"
        }
    }
    return $values
}

proc flow_report::run_timing {liberty verilog top sdc spef out} {
    set ::env(TIMING_LIBERTY) $liberty
    set ::env(TIMING_VERILOG) $verilog
    set ::env(TIMING_TOP) $top
    set ::env(TIMING_SDC) $sdc
    set ::env(TIMING_OUT) $out
    if {$spef ne ""} {
        set ::env(TIMING_SPEF) $spef
    } else {
        unset -nocomplain ::env(TIMING_SPEF)
    }
    file delete $out
    set script [file join $flow_report::root flow timing.tcl]
    exec sta -no_init -no_splash -exit $script > $out.log 2>@1
    return [read_slacks $out]
}

proc flow_report::main {} {
    variable root
    variable libraries
    variable corners

    set work [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build flow]}]
    file mkdir $work
    cd $root

    # Build the layout only where it is missing or older than its sources
    if {[catch {exec make flow > [file join $work make.log] 2>@1}]} {
        puts stderr "flow_report: make flow failed, see [file join $work make.log]"
        exit 1
    }

    set base [file join $root build flow]
    set results [file join $base results sky130hd predictor base]
    set reports [file join $base reports sky130hd predictor base]
    set logs [file join $base logs sky130hd predictor base]

    set drc [route_violations [file join $reports 5_route_drc.rpt]]
    set final [route_metric [file join $logs 5_2_route.json] detailedroute__route__drc_errors]
    if {$drc != $final} {
        error "the DRC report holds $drc violations and the router counted $final"
    }
    set antenna [antenna_violations [file join $logs 5_2_route.log]]
    puts "drc_violations = [expr {$drc + $antenna}]"

    dict for {corner liberty} $corners {
        set slacks [run_timing [file join $libraries $liberty] \
            [file join $results 6_final.v] predictor \
            [file join $root flow constraint.sdc] [file join $results 6_final.spef] \
            [file join $work timing_$corner.txt]]
        puts [format "setup_slack_%s_ns = %.4f" $corner [dict get $slacks setup_slack_ns]]
        puts [format "hold_slack_%s_ns = %.4f" $corner [dict get $slacks hold_slack_ns]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch flow_report::main message]} {
        puts stderr "flow_report: $message"
        exit 1
    }
}
