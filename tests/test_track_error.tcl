# Known-answer tests of measure/track_error.tcl

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
set tool [file join [file dirname $here] measure track_error.tcl]
set cases [file join $here cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] track_error_test_[pid]]
file mkdir $scratch

# Records are written in the layout of ngspice's wrdata with wr_vecnames and
# wr_singlescale. PRED steps 0.3 cycles into each cycle and is read at 0.8.
set period 1e-6
set phase 8e-7
set vdd 1.8
set step 1e-9

proc vin_of {x} {
    return [expr {0.75 + $x * 1.5 / 64.0}]
}

proc bit_levels {code} {
    global vdd
    set levels [list [expr {$code < 0 ? $vdd : 0.0}]]
    set magnitude [expr {abs($code)}]
    foreach bit {4 3 2 1 0} {
        lappend levels [expr {($magnitude >> $bit) & 1 ? $vdd : 0.0}]
    }
    return $levels
}

# input is a command prefix that gives x in LSB at a time in cycles
proc write_record {name codes input} {
    global scratch period step
    set path [file join $scratch $name]
    set handle [open $path w]
    puts $handle [format " %-15s %-15s %-15s %-15s %-15s %-15s %-15s %-15s %-15s %-15s " \
        time v(vin) v(vrefp) v(vrefn) v(pred5) v(pred4) v(pred3) v(pred2) v(pred1) v(pred0)]
    set previous [lindex $codes 0]
    set cycle 0
    foreach code $codes {
        set start [expr {$cycle * $period}]
        set points [list \
            $start $previous \
            [expr {$start + 0.3 * $period - $step}] $previous \
            [expr {$start + 0.3 * $period + $step}] $code]
        foreach {time level_code} $points {
            set x [{*}$input [expr {$time / $period}]]
            set row [list $time [vin_of $x] 1.5 0.0 {*}[bit_levels $level_code]]
            puts $handle [join [lmap value $row {format " %.8e" $value}] ""]
        }
        set previous $code
        incr cycle
    }
    set row [list [expr {$cycle * $period}] [vin_of [{*}$input $cycle]] 1.5 0.0 {*}[bit_levels $previous]]
    puts $handle [join [lmap value $row {format " %.8e" $value}] ""]
    close $handle
    return $path
}

proc ramp {start slope cycles} {
    return [expr {$start + $slope * $cycles}]
}

proc steps {first second change cycles} {
    return [expr {$cycles < $change ? $first : $second}]
}

# p[k] is the input one cycle before the read instant, rounded half away from zero
proc lagging_codes {input count} {
    global phase period
    set codes {}
    for {set k 0} {$k < $count} {incr k} {
        lappend codes [expr {round([{*}$input [expr {$k + $phase / $period - 1.0}]])}]
    }
    return $codes
}

proc repeat_to {pattern count} {
    set codes {}
    while {[llength $codes] < $count} {
        lappend codes {*}$pattern
    }
    return [lrange $codes 0 [expr {$count - 1}]]
}

proc run_tool {args} {
    global tool scratch
    set errors [file join $scratch stderr.txt]
    set status [catch {exec [info nameofexecutable] $tool {*}$args 2> $errors} output]
    set handle [open $errors r]
    set message [string trim [read $handle]]
    close $handle
    return [dict create status $status output $output message $message]
}

proc figures {args} {
    global period phase vdd
    set result [run_tool --period $period --phase $phase --vdd $vdd {*}$args]
    if {[dict get $result status]} {
        return -code error "track_error failed: [dict get $result message]"
    }
    set found {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} [dict get $result output]] {
        dict set found $name $value
    }
    return $found
}

proc figure {name args} {
    return [format %.4f [dict get [figures {*}$args] $name]]
}

proc failure {args} {
    global period phase vdd
    set result [run_tool --period $period --phase $phase --vdd $vdd {*}$args]
    if {![dict get $result status]} {
        return "passed unexpectedly: [dict get $result output]"
    }
    return [dict get $result message]
}

# Expected figures come from the definition worked by hand or with a short
# calculation: the mean of p[k-3..k] against x 2.5 cycles earlier, and p[k]
# against x one cycle earlier, both largest over the judged cycles.

# DC input with p dithering around x
set dc_path [write_record dc.dat [repeat_to {-27 -28 -28} 40] {steps -27.7 -27.7 0}]

test dc-error {DC at -27.7 LSB, p repeats -27 -28 -28, means -27.5 and -27.75} -body {
    figure track_error_lsb --data $dc_path --window 3:39
} -result 0.2000

test dc-peak {DC at -27.7 LSB, instantaneous peak at p = -27} -body {
    figure track_peak_lsb --data $dc_path --window 3:39
} -result 0.7000

test dc-count {every cycle of the window is judged once} -body {
    dict get [figures --data $dc_path --window 3:39 --window 10:20] judged_cycles
} -result 37

test dc-ngspice {the same DC case as written by ngspice's wrdata} -body {
    figure track_error_lsb --data [file join $cases track_dc_ngspice.dat] --window 3:19
} -result 0.2000

test dc-ngspice-peak {peak of the ngspice record} -body {
    figure track_peak_lsb --data [file join $cases track_dc_ngspice.dat] --window 3:19
} -result 0.7000

# Slow ramp, p lagging by exactly the loop latency
set slow [list ramp -5.03 0.1]
set slow_path [write_record ramp_slow.dat [lagging_codes $slow 100] $slow]

test ramp-error {0.1 LSB per cycle ramp, error of the rounded staircase only} -body {
    figure track_error_lsb --data $slow_path --window 3:99
} -result 0.3000

test ramp-peak {0.1 LSB per cycle ramp, peak rounding error} -body {
    figure track_peak_lsb --data $slow_path --window 3:99
} -result 0.4500

# Steep ramp, where each cycle of misalignment costs about 1 LSB
set steep [list ramp -20.0 1.0]
set steep_codes [lagging_codes $steep 40]
set steep_path [write_record ramp_steep.dat $steep_codes $steep]

test steep-error {1 LSB per cycle ramp at the 2.5-cycle alignment} -body {
    figure track_error_lsb --data $steep_path --window 3:38
} -result 0.2000

test steep-early {an input read one cycle late gives what a 1.5-cycle alignment would} -body {
    figure track_error_lsb --data [write_record steep_early.dat $steep_codes {ramp -19.0 1.0}] --window 3:38
} -result 0.8000

test steep-late {an input read one cycle early gives what a 3.5-cycle alignment would} -body {
    figure track_error_lsb --data [write_record steep_late.dat $steep_codes {ramp -21.0 1.0}] --window 3:38
} -result 1.2000

# Zero crossing, where PRED[5] flips
set crossing [list ramp -3.01 0.25]
set crossing_codes [lagging_codes $crossing 30]
set crossing_path [write_record crossing.dat $crossing_codes $crossing]

test crossing-error {ramp through zero at 0.25 LSB per cycle} -body {
    figure track_error_lsb --data $crossing_path --window 3:29
} -result 0.0650

test crossing-peak {ramp through zero, peak} -body {
    figure track_peak_lsb --data $crossing_path --window 3:29
} -result 0.4400

test crossing-swapped-sign {PRED[5] read as positive moves the figure far off} -body {
    set swapped [lmap code $crossing_codes {expr {-$code}}]
    figure track_error_lsb --data [write_record crossing_swapped.dat $swapped $crossing] --window 3:29
} -result 7.5650

test steep-swapped-sign {negative codes read as positive on the steep ramp} -body {
    set swapped [lmap code $steep_codes {expr {-$code}}]
    figure track_error_lsb --data [write_record steep_swapped.dat $swapped $steep] --window 3:18
} -result 37.2000

# Two windows with unequal errors
# The first level has error 0.2 (p repeats -10 -11 -10 against -10.3), the
# second 0.45 (p alternates 5 6 against 5.05).
set low_codes [repeat_to {-10 -11 -10} 50]
set high_codes [repeat_to {5 6} 50]
set low_first [write_record low_first.dat [concat $low_codes $high_codes] {steps -10.3 5.05 50}]
set high_first [write_record high_first.dat [concat $high_codes $low_codes] {steps 5.05 -10.3 50}]

test windows-low-alone {the low level alone} -body {
    figure track_error_lsb --data $low_first --window 10:45
} -result 0.2000

test windows-high-alone {the high level alone} -body {
    figure track_error_lsb --data $low_first --window 60:95
} -result 0.4500

# The worst of two windows, in either window and given in either order
foreach {name about record windows} {
    windows-worst-second {worst in the second window} low_first {10:45 60:95}
    windows-worst-second-reversed {worst in the second window, windows given the other way round} low_first {60:95 10:45}
    windows-worst-first {worst in the first window} high_first {10:45 60:95}
    windows-worst-first-reversed {worst in the first window, windows given the other way round} high_first {60:95 10:45}
} {
    set arguments [list --data [set $record]]
    foreach window $windows {
        lappend arguments --window $window
    }
    test $name $about -body [list figure track_error_lsb {*}$arguments] -result 0.4500
}

test windows-worst-cycle {the worst cycle lies in the high window} -body {
    set cycle [dict get [figures --data $high_first --window 60:95 --window 10:45] worst_cycle]
    expr {$cycle >= 10 && $cycle <= 45}
} -result 1

# Default record and supply from signoff's environment
test signoff-environment {track.dat in SIGNOFF_DIR, threshold from SIGNOFF_VDD} -setup {
    set folder [file join $scratch run]
    file mkdir $folder
    file copy -force $dc_path [file join $folder track.dat]
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDD) $vdd
} -body {
    set result [run_tool --period $period --phase $phase --window 3:39]
    regexp -line -inline {^track_error_lsb = \S+$} [dict get $result output]
} -cleanup {
    unset env(SIGNOFF_DIR) env(SIGNOFF_VDD)
} -result {{track_error_lsb = 0.2000}}

# Inputs that must fail
proc edited {name source command} {
    global scratch
    set handle [open $source r]
    set lines [split [string trimright [read $handle] "\n"] "\n"]
    close $handle
    set lines [{*}$command $lines]
    set path [file join $scratch $name]
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
    return $path
}

proc cut_last_line {lines} {
    set last [lindex $lines end]
    return [lreplace $lines end end [string range $last 0 [expr {[string length $last] / 2}]]]
}

proc garble {lines} {
    return [lreplace $lines 20 20 [string map {e-0 x-0} [lindex $lines 20]]]
}

proc drop_column {lines} {
    return [lmap line $lines {lreplace [regexp -all -inline {\S+} $line] 6 6}]
}

proc swap_rows {lines} {
    return [lreplace $lines 30 31 [lindex $lines 31] [lindex $lines 30]]
}

proc drop_header {lines} {
    return [lrange $lines 1 end]
}

proc keep_half {lines} {
    return [lrange $lines 0 [expr {[llength $lines] / 2}]]
}

test missing-file {a record that is not there} -body {
    failure --data [file join $scratch absent.dat] --window 3:10
} -match glob -result "*can't read the record*"

test empty-file {an empty record} -body {
    set path [file join $scratch empty.dat]
    close [open $path w]
    failure --data $path --window 3:10
} -match glob -result "*is empty*"

test truncated-line {a record whose last line was cut} -body {
    failure --data [edited cut.dat $dc_path cut_last_line] --window 3:10
} -match glob -result "*fields, not 10*"

test truncated-record {a record that ends before the window} -body {
    failure --data [edited half.dat $dc_path keep_half] --window 3:39
} -match glob -result "*too short for window 3:39*"

test garbled {a field that is not a number} -body {
    failure --data [edited garbled.dat $dc_path garble] --window 3:10
} -match glob -result "*line 21 holds*not a number*"

test missing-column {no PRED[3] column} -body {
    failure --data [edited no_pred3.dat $dc_path drop_column] --window 3:10
} -match glob -result "*no column v(pred3)*"

test time-backwards {two rows out of order} -body {
    failure --data [edited backwards.dat $dc_path swap_rows] --window 3:10
} -match glob -result "*time goes back at line 32*"

test no-header {a record without its vector names} -body {
    failure --data [edited no_header.dat $dc_path drop_header] --window 3:10
} -match glob -result "*not a header*"

test window-without-history {a window that starts before the 4-cycle mean has data} -body {
    failure --data $dc_path --window 2:10
} -match glob -result "*before cycle 3*"

test unsettled-phase {PRED read while it steps} -body {
    run_tool --data $crossing_path --period $period --phase 3e-7 --vdd $vdd --window 3:29
} -match glob -result "*status 1*not settled*"

test no-period {the period is required} -body {
    dict get [run_tool --data $dc_path --phase $phase --vdd $vdd --window 3:10] message
} -match glob -result "*usage*"

test no-supply {no threshold without a supply} -setup {
    unset -nocomplain env(SIGNOFF_VDD)
} -body {
    dict get [run_tool --data $dc_path --period $period --phase $phase --window 3:10] message
} -match glob -result "*SIGNOFF_VDD is not set*"

# Summary
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
