#!/usr/bin/env tclsh
# Predictor through the stock OpenROAD flow on sky130hd

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
set cores [expr {[info exists env(NUM_CORES)] ? $env(NUM_CORES) : 2}]

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "run_flow: $name is not set"
        exit 1
    }
}

# Yosys's abc can hang under a long TMPDIR
set env(TMPDIR) /tmp

# Every run starts clean, because the stock flow does not track its configuration
foreach folder {objects logs reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work

set started [clock milliseconds]
set status [catch {
    exec make -C $env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=$cores >@ stdout 2>@ stderr
} message]
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

if {$status} {
    puts stderr "run_flow: the flow failed after $seconds s: $message"
    exit 1
}
puts [format "run_flow: routed in %.0f s" $seconds]
