# Block decks of the model parameters, run through the corner's header and cells

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure spiceinit.tcl]

proc fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 1
}

# Command benches run in their own folder, with the model built
set binary [file join $root build model rodvoiceadc_model]
set python /usr/bin/python3

# Model records: the narrowband tone sits on bin 67 (1022 Hz at 1 MHz) and
# the wideband one on bin 33 (1007 Hz at 2 MHz), both odd, so the record
# holds whole periods and no harmonic lands on another's bin.
set cycles 65536
set modes {
    narrow {rate 1e6 bin 67 band {300 3400} suffix ""}
    wide   {rate 2e6 bin 33 band {50 7000} suffix wide}
}

proc enter_run {} {
    global env binary
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} { fail "$name is not set" }
    }
    if {![file executable $binary]} { fail "no model binary $binary (make model)" }
    cd $env(SIGNOFF_DIR)
    write_spiceinit .
}

# The run without mismatch samples has an empty seed, and takes seed 0
proc sample_seed {} {
    global env
    if {![info exists env(SIGNOFF_SEED)]} { fail "SIGNOFF_SEED is not set" }
    return [expr {$env(SIGNOFF_SEED) eq "" ? 0 : $env(SIGNOFF_SEED)}]
}

proc run {args} {
    if {[catch {exec {*}$args 2>@ stderr} output]} {
        fail "[lindex $args 0] failed: $output"
    }
    return $output
}

# A deck body gets the corner's header, the listed cells and the deck's own
# .param lines, and runs in the current folder under its own name.
proc run_deck {source extra_params expected} {
    global root env
    set name [file rootname [file tail $source]]
    set handle [open $source]
    set lines [split [read $handle] "\n"]
    close $handle

    set deck [list [lindex $lines 0]]
    lappend deck ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"
    foreach {param value} $extra_params {
        lappend deck ".param $param = $value"
    }
    foreach line [lrange $lines 1 end] {
        lappend deck [string map [list {$ROOT} $root] $line]
    }

    set handle [open $name.sp w]
    puts $handle [join $deck "\n"]
    close $handle

    # Figures come from stdout alone, since stderr can interleave inside a line.
    set status [catch {exec ngspice -b $name.sp > $name.log 2> $name.err} result]
    set handle [open $name.log]
    set log [read $handle]
    close $handle
    if {$status} {
        fail "ngspice failed on $name.sp (see [file normalize $name.log] and $name.err): $result"
    }

    # every expected figure printed once as a finite number
    set figures [dict create]
    foreach line [split $log "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    foreach key $expected {
        if {![dict exists $figures $key]} {
            fail "$name.sp printed no $key (see [file normalize $name.log])"
        }
        set value [dict get $figures $key]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
            fail "$name.sp printed $key = $value"
        }
    }
    if {[regexp -line {^\s*Error} $log line]} {
        fail "$name.sp: $line"
    }
    return $figures
}
