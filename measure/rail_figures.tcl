# Rail figures of a model record: PRED's mean error at a rail, overload resets and recovery

namespace eval rails {}

# A model output line is 'cycle code dout ovl', the code signed (-31 to +31)
proc rails::read_output {path} {
    if {[catch {open $path r} handle]} {
        error "can't read $path: $handle"
    }
    set lines {}
    set line_number 0
    while {[gets $handle line] >= 0} {
        incr line_number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            close $handle
            error "$path: line $line_number has [llength $fields] fields, not 4 (cycle code dout ovl)"
        }
        foreach field $fields {
            if {![regexp {^[-+]?[0-9]+$} $field]} {
                close $handle
                error "$path: line $line_number holds '$field', which is not an integer"
            }
        }
        lassign [lmap field $fields {scan $field %d}] cycle code dout ovl
        if {$cycle != [llength $lines]} {
            close $handle
            error "$path: line $line_number is cycle $cycle, not [llength $lines]"
        }
        if {$code < -31 || $code > 31 || $dout ni {0 1} || $ovl ni {0 1}} {
            close $handle
            error "$path: line $line_number is out of range: $line"
        }
        lappend lines [list $code $dout $ovl]
    }
    close $handle
    if {![llength $lines]} {
        error "$path holds no cycles"
    }
    return $lines
}

proc rails::check_span {lines first last what} {
    if {$first < 0 || $last < $first || $last >= [llength $lines]} {
        error "$what cycles $first to $last are outside the record of [llength $lines] cycles"
    }
}

# Mean of PRED less the input over a hold, and the overload resets in it
proc rails::hold {lines inputs first last} {
    check_span $lines $first $last hold
    set sum 0.0
    set overloads 0
    for {set cycle $first} {$cycle <= $last} {incr cycle} {
        lassign [lindex $lines $cycle] code dout ovl
        set sum [expr {$sum + $code - [lindex $inputs $cycle]}]
        incr overloads $ovl
    }
    return [list [expr {$sum / ($last - $first + 1)}] $overloads]
}

# Tracking error at cycle k: the mean of PRED over cycles k-3 to k against
# the mean input over cycles k-4 to k-1, one cycle of loop latency earlier.
proc rails::tracking_error {lines inputs cycle} {
    set code_sum 0.0
    set input_sum 0.0
    for {set back 0} {$back < 4} {incr back} {
        set code_sum [expr {$code_sum + [lindex $lines [expr {$cycle - $back}] 0]}]
        set input_sum [expr {$input_sum + [lindex $inputs [expr {$cycle - $back - 1}]]}]
    }
    return [expr {abs($code_sum - $input_sum) / 4.0}]
}

# Cycles from the start of the ramp until the tracking error stays within
# the tolerance to the end of the record. A record that never settles fails.
proc rails::recovery {lines inputs start tolerance} {
    check_span $lines [expr {$start - 4}] [expr {[llength $lines] - 1}] recovery
    set settled ""
    for {set cycle [expr {[llength $lines] - 1}]} {$cycle >= $start} {incr cycle -1} {
        if {[tracking_error $lines $inputs $cycle] > $tolerance} break
        set settled $cycle
    }
    if {$settled eq "" || $settled == [llength $lines] - 1} {
        error "PRED is not within $tolerance LSB of the input at the end of the record"
    }
    return [expr {$settled - $start}]
}
