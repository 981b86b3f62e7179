# Block decks of the model parameters, run through the corner's header and cells

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 1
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
