# Offset bench at five codes: the front end's drift against the model's charge equation

namespace eval offset_codes {
    # case name and signed code, VIN at the same code
    variable cases {m31 -31 m16 -16 0 0 p16 16 p31 31}
    # the deck's drift runs from the state after cycle 7 to the one after 15
    variable cycles {8 9 10 11 12 13 14 15}
}

# The model's replay output: exactly one finite state a line, in volts
proc offset_codes::read_states {path count} {
    set handle [open $path]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set states {}
    foreach line $lines {
        set value [string trim $line]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
            error "$path: '$line' is not a state"
        }
        lappend states $value
    }
    if {[llength $states] != $count} {
        error "$path holds [llength $states] states, expected $count"
    }
    return $states
}

# Replay lines: cycles 8 to 15 of each case, each from the deck's own state
# before it and with the DOUT that its step shows, so the model sees the
# same states and codes as the deck's drift.
proc offset_codes::replay_lines {figures} {
    variable cases
    variable cycles
    set lines {}
    foreach {case code} $cases {
        set previous [dict get $figures state7_${case}_v]
        set previous_dout ""
        foreach cycle $cycles {
            set state [dict get $figures state${cycle}_${case}_v]
            # DOUT = 1 takes one LSB off, so the state falls
            set dout [expr {$state < $previous}]
            if {$dout eq $previous_dout} {
                error "case $case: DOUT did not alternate in cycle $cycle"
            }
            lappend lines "$code $code $code $dout $previous"
            set previous $state
            set previous_dout $dout
        }
    }
    return $lines
}

proc offset_codes::worst_abs {values} {
    set worst 0.0
    foreach value $values {
        if {abs($value) > abs($worst)} { set worst $value }
    }
    return [expr {abs($worst)}]
}

# Figures from the deck's per-case drift and step and the model's replayed
# states. Both drifts are referred to the input through the deck's own step
# of one LSB. The difference at code 0 is the front end's offset, which the
# offset rows judge and the model leaves out, so the transfer figure is the
# worst change of the difference from its value at code 0.
proc offset_codes::figures {figures states} {
    variable cases
    variable cycles
    set lsb_uv [expr {[dict get $figures lsb_mv] * 1e3}]
    set result [dict create]
    set index 0
    foreach {case code} $cases {
        set step [dict get $figures step_${case}_v]
        if {$step <= 0.0} { error "case $case has no step" }
        set sum 0.0
        foreach cycle $cycles {
            set before [dict get $figures state[expr {$cycle - 1}]_${case}_v]
            set sum [expr {$sum + [lindex $states $index] - $before}]
            incr index
        }
        set model_drift [expr {$sum / [llength $cycles]}]
        set front_drift [dict get $figures drift_${case}_v]
        dict set result offset_code_${case}_mv [expr {$front_drift / $step * $lsb_uv / 1e3}]
        dict set result model_code_${case}_uv [expr {$model_drift / $step * $lsb_uv}]
        dict set result diff_${case} [expr {($front_drift - $model_drift) / $step * $lsb_uv}]
    }
    dict set result offset_codes_mv [worst_abs [list [dict get $result offset_code_m31_mv] \
        [dict get $result offset_code_0_mv] [dict get $result offset_code_p31_mv]]]
    set changes {}
    foreach {case code} $cases {
        set change [expr {[dict get $result diff_$case] - [dict get $result diff_0]}]
        dict set result transfer_diff_${case}_uv $change
        lappend changes $change
    }
    dict set result transfer_offset_uv [dict get $result diff_0]
    dict set result transfer_diff_uv [worst_abs $changes]
    foreach {case code} $cases { dict unset result diff_$case }
    return $result
}

proc offset_codes::main {} {
    variable cases
    variable cycles
    global root binary
    enter_run

    # One run a code: five front ends in one deck cost more than five runs
    set figures [dict create]
    foreach {case code} $cases {
        set names [concat state7 [lmap cycle $cycles {string cat state $cycle}] drift step]
        set run [run_deck [file join $root benches offset_codes.sp] [list code $code] \
            [concat [lmap name $names {string cat $name _v}] lsb_mv]]
        foreach name $names {
            dict set figures ${name}_${case}_v [dict get $run ${name}_v]
        }
        dict set figures lsb_mv [dict get $run lsb_mv]
        foreach suffix {sp log err} {
            file rename -force offset_codes.$suffix offset_codes_$case.$suffix
        }
    }

    # Model at the same corner, narrowband as the deck
    run tclsh [file join $root model params.tcl] --speed narrow --out params.txt
    if {[catch {replay_lines $figures} lines]} { fail $lines }
    set handle [open replay.txt w]
    puts $handle [join $lines "\n"]
    close $handle
    run $binary +params=params.txt +replay=replay.txt +out=replayed.txt
    if {[catch {read_states replayed.txt [llength $lines]} states]} { fail $states }

    if {[catch {figures $figures $states} result]} { fail $result }
    foreach {case code} $cases {
        puts "offset_code_${case}_mv = [format %.4f [dict get $result offset_code_${case}_mv]]"
    }
    puts "offset_codes_mv = [format %.4f [dict get $result offset_codes_mv]]"
    foreach {case code} $cases {
        puts "model_code_${case}_uv = [format %.2f [dict get $result model_code_${case}_uv]]"
    }
    foreach {case code} $cases {
        puts "transfer_diff_${case}_uv = [format %.2f [dict get $result transfer_diff_${case}_uv]]"
    }
    puts "transfer_offset_uv = [format %.2f [dict get $result transfer_offset_uv]]"
    puts "transfer_diff_uv = [format %.2f [dict get $result transfer_diff_uv]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root model decks.tcl]
    offset_codes::main
}
