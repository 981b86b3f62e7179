# Tracking error of the predictor code against the input, from the track record

proc fail {message} {
    puts stderr "track_error: $message"
    exit 1
}

proc usage {} {
    fail "usage: tclsh measure/track_error.tcl \[--data FILE\] --period SECONDS --phase SECONDS\
        --window FIRST:LAST \[--window FIRST:LAST ...\] \[--vdd VOLTS\]"
}

set number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
source [file join [file dirname [file normalize [info script]]] record.tcl]

proc positive {name value} {
    if {![regexp $::number_pattern $value] || $value <= 0} {
        fail "$name must be a positive number of seconds or volts, not '$value'"
    }
    return [expr {double($value)}]
}

# Options
set data ""
set period ""
set phase ""
set vdd ""
set windows {}
if {[llength $argv] % 2} usage
foreach {key value} $argv {
    switch -- $key {
        --data {set data $value}
        --period {set period [positive --period $value]}
        --phase {
            if {![regexp $number_pattern $value] || $value < 0} {
                fail "--phase must be a number of seconds, at least 0, not '$value'"
            }
            set phase [expr {double($value)}]
        }
        --vdd {set vdd [positive --vdd $value]}
        --window {
            if {![regexp {^([0-9]+):([0-9]+)$} $value -> first last]
                    || [scan $first %d] > [scan $last %d]} {
                fail "--window takes FIRST:LAST cycle indices with FIRST <= LAST, not '$value'"
            }
            lappend windows [list [scan $first %d] [scan $last %d]]
        }
        default usage
    }
}
if {$period eq "" || $phase eq "" || ![llength $windows]} usage
if {$phase >= $period} {
    fail "--phase ($phase s) must lie inside one period ($period s)"
}
if {$data eq ""} {
    if {![info exists env(SIGNOFF_DIR)]} {
        fail "no --data given and SIGNOFF_DIR is not set"
    }
    set data [file join $env(SIGNOFF_DIR) track.dat]
}

# The bits are judged against half the supply. signoff passes the corner's
# supply to a post script, and a lone run must name it.
if {$vdd eq ""} {
    if {![info exists env(SIGNOFF_VDD)]} {
        fail "no --vdd given and SIGNOFF_VDD is not set, so the PRED bits have no threshold"
    }
    set vdd [positive SIGNOFF_VDD $env(SIGNOFF_VDD)]
}

# Record
set wanted {time v(vin) v(vrefp) v(vrefn) v(pred5) v(pred4) v(pred3) v(pred2) v(pred1) v(pred0)}
if {[catch {record::read $data $wanted} record]} {
    fail $record
}
set times [dict get $record time]
set start [lindex $times 0]
set end [lindex $times end]

proc sample {name time} {
    if {[catch {record::sample $::record $name $time} value]} {
        fail $value
    }
    return $value
}

# Input in LSB
proc input_lsb {time} {
    set vin [sample v(vin) $time]
    set vrefp [sample v(vrefp) $time]
    set vrefn [sample v(vrefn) $time]
    if {$vrefp <= $vrefn} {
        fail "VREFP ($vrefp V) is not above VREFN ($vrefn V) at $time s"
    }
    return [expr {($vin - ($vrefp + $vrefn) / 2.0) / (($vrefp - $vrefn) / 64.0)}]
}

# Predictor code
# A bit that is still moving at the read time means the phase is wrong for
# this record, and no code is made up.
proc code {cycle} {
    global period phase vdd
    if {[catch {record::pred_code $::record [expr {$phase + $cycle * $period}] $cycle $vdd} value]} {
        fail $value
    }
    return $value
}

# Judged cycles
set judged {}
foreach window $windows {
    lassign $window first last
    if {$first < 3} {
        fail "window $first:$last starts before cycle 3, so the 4-cycle mean has no history"
    }
    set earliest [expr {$phase + $first * $period - 2.5 * $period}]
    set latest [expr {$phase + $last * $period}]
    if {$earliest < $start || $latest > $end} {
        fail "the record ($start s to $end s) is too short for window $first:$last ($earliest s to $latest s)"
    }
    for {set cycle $first} {$cycle <= $last} {incr cycle} {
        dict set judged $cycle 1
    }
}

# Figures
# The mean of cycles k-3..k is centred 1.5 cycles back, and the loop adds
# one cycle of latency, so it is compared with the input 2.5 cycles earlier.
set error 0.0
set peak 0.0
set worst_cycle -1
foreach cycle [lsort -integer [dict keys $judged]] {
    set sum 0
    for {set back 0} {$back < 4} {incr back} {
        set index [expr {$cycle - $back}]
        if {![info exists codes($index)]} {
            set codes($index) [code $index]
        }
        incr sum $codes($index)
    }
    set time [expr {$phase + $cycle * $period}]
    set mean_error [expr {abs($sum / 4.0 - [input_lsb [expr {$time - 2.5 * $period}]])}]
    set peak_error [expr {abs($codes($cycle) - [input_lsb [expr {$time - $period}]])}]
    if {$mean_error > $error || $worst_cycle < 0} {
        set error $mean_error
        set worst_cycle $cycle
    }
    if {$peak_error > $peak} {
        set peak $peak_error
    }
}

puts "track_error_lsb = [format %.4f $error]"
puts "track_peak_lsb = [format %.4f $peak]"
puts "judged_cycles = [dict size $judged]"
puts "worst_cycle = $worst_cycle"
