# ngspice wrdata records: columns, interpolation and PRED codes

namespace eval record {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Columns as ngspice's wrdata writes them with wr_vecnames and wr_singlescale,
# as a dict of lists by column name. A record can hold a million lines, so a
# line of plain number characters is taken as a list and checked field by
# field only where it fails.
proc record::read {path wanted} {
    variable number_pattern
    if {[catch {open $path r} handle]} {
        error "can't read the record: $handle"
    }
    set line_number 0
    set header ""
    while {[gets $handle line] >= 0} {
        incr line_number
        if {[string trim $line] ne ""} {
            set header [string tolower [regexp -all -inline {\S+} $line]]
            break
        }
    }
    if {$header eq ""} {
        close $handle
        error "$path is empty"
    }
    if {[lindex $header 0] ne "time"} {
        close $handle
        error "$path: line $line_number is not a header starting with 'time' (write it with wr_vecnames and wr_singlescale)"
    }
    set columns {}
    foreach name $wanted {
        set where [lsearch -exact $header $name]
        if {$where < 0} {
            close $handle
            error "$path has no column $name"
        }
        lappend columns $where
    }
    set width [llength $header]
    set lists [lrepeat [llength $wanted] {}]

    set previous ""
    while {[gets $handle line] >= 0} {
        incr line_number
        if {[regexp {[^-+0-9.eE \t\r]} $line] || [llength $line] != $width
                || [lsearch -not -exact [lmap field $line {string is double -strict $field}] 1] >= 0} {
            set fields [regexp -all -inline {\S+} $line]
            if {![llength $fields]} continue
            close $handle
            if {[llength $fields] != $width} {
                error "$path: line $line_number has [llength $fields] fields, not $width"
            }
            foreach field $fields {
                if {![regexp $number_pattern $field]} {
                    error "$path: line $line_number holds '$field', which is not a number"
                }
            }
            error "$path: can't read line $line_number"
        }
        set time [lindex $line 0]
        if {$previous ne "" && $time < $previous} {
            close $handle
            error "$path: time goes back at line $line_number ($time s after $previous s)"
        }
        set previous $time
        set index 0
        foreach where $columns {
            lset lists $index end+1 [lindex $line $where]
            incr index
        }
    }
    close $handle

    set record [dict create]
    foreach name $wanted list $lists {
        dict set record $name $list
    }
    set count [llength [dict get $record time]]
    if {$count < 2} {
        error "$path holds $count data lines, fewer than two"
    }
    return $record
}

# Linear interpolation
# Equal times can follow each other at a breakpoint, and the later one wins.
# 1 ps of slack keeps a read at the very end of a record from failing on rounding.
proc record::sample {record name time} {
    set times [dict get $record time]
    set values [dict get $record $name]
    if {$time < [lindex $times 0] - 1e-12} {
        error "the record starts at [lindex $times 0] s, after $time s"
    }
    if {$time > [lindex $times end] + 1e-12} {
        error "the record ends at [lindex $times end] s, before $time s"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 <= $t0 || $time >= $t1} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Logic level of a net
# A level between a quarter and three quarters of the supply is still moving,
# so no bit is made up from it.
proc record::logic_level {record name label time cycle vdd} {
    set level [sample $record $name $time]
    if {$level > 0.25 * $vdd && $level < 0.75 * $vdd} {
        error "$label is at $level V at $time s (cycle $cycle), so $label is not settled at this time"
    }
    return [expr {$level > $vdd / 2.0}]
}

# Signed predictor code, PRED[5] = 1 is negative
proc record::pred_code {record time cycle vdd} {
    set magnitude 0
    foreach bit {4 3 2 1 0} {
        set magnitude [expr {2 * $magnitude + [logic_level $record v(pred$bit) "PRED\[$bit\]" $time $cycle $vdd]}]
    }
    set negative [logic_level $record v(pred5) "PRED\[5\]" $time $cycle $vdd]
    return [expr {$negative ? -$magnitude : $magnitude}]
}

# Times at which a net rises through a level, interpolated between timepoints
proc record::rising_crossings {record name level} {
    set times [dict get $record time]
    set values [dict get $record $name]
    set crossings {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$previous_value < $level && $value >= $level} {
            if {$time > $previous_time} {
                lappend crossings [expr {$previous_time + ($time - $previous_time)
                    * ($level - $previous_value) / ($value - $previous_value)}]
            } else {
                lappend crossings $time
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $crossings
}
