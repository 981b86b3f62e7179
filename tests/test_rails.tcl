# Known-answer tests of the rail figures

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] measure rail_figures.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rails_test_[pid]]
file mkdir $scratch

proc write_output {name lines} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $path
}

# Output lines from a list of codes, DOUT up and one overload every tenth cycle
proc record {name codes} {
    set lines {}
    set cycle 0
    foreach code $codes {
        lappend lines [format "%d %d 1 %d" $cycle $code [expr {$cycle % 10 == 9}]]
        incr cycle
    }
    return [rails::read_output [write_output $name $lines]]
}

proc repeat_list {count value} {
    return [lrepeat $count $value]
}

# Holds
test hold-mean-1 {PRED at 31 against the upper rail is one LSB short} -body {
    set lines [record hold_a [repeat_list 40 31]]
    lassign [rails::hold $lines [repeat_list 40 32.0] 0 39] mean overloads
    list [format %.3f $mean] $overloads
} -result {-1.000 4}

test hold-mean-2 {a dither between 30 and 31 gives half an LSB more} -body {
    set codes {}
    foreach k [lrepeat 20 x] { lappend codes 30 31 }
    set lines [record hold_b $codes]
    lassign [rails::hold $lines [repeat_list 40 32.0] 0 39] mean overloads
    format %.3f $mean
} -result {-1.500}

test hold-mean-3 {the lower rail gives a positive error} -body {
    set lines [record hold_c [repeat_list 40 -31]]
    lassign [rails::hold $lines [repeat_list 40 -32.0] 10 29] mean overloads
    list [format %.3f $mean] $overloads
} -result {1.000 2}

test hold-span {a hold past the record's end fails} -body {
    set lines [record hold_d [repeat_list 40 31]]
    rails::hold $lines [repeat_list 40 32.0] 0 40
} -returnCodes error -match glob -result {hold cycles 0 to 40 are outside*}

# Tracking error
test tracking-latency {PRED one cycle behind a ramp of 1 LSB a cycle has no error} -body {
    set inputs {}
    set codes {}
    for {set k 0} {$k < 12} {incr k} {
        lappend inputs [expr {double($k)}]
        lappend codes [expr {max(0, $k - 1)}]
    }
    set lines [record track_a $codes]
    list [rails::tracking_error $lines $inputs 8] [rails::tracking_error $lines [lmap x $inputs {expr {$x + 2}}] 8]
} -result {0.0 2.0}

# Recovery
proc ramp_case {name lag} {
    # the input steps from 32 to 16 at cycle 20; PRED follows one LSB a cycle after lag cycles
    set inputs {}
    set codes {}
    for {set k 0} {$k < 60} {incr k} {
        lappend inputs [expr {$k < 20 ? 32.0 : 16.0}]
        set steps [expr {max(0, $k - 20 - $lag)}]
        lappend codes [expr {max(16, 31 - $steps)}]
    }
    return [list [record $name $codes] $inputs]
}

test recovery-1 {prompt descent settles 15 steps after the 16 LSB step} -body {
    lassign [ramp_case rec_a 0] lines inputs
    rails::recovery $lines $inputs 20 1.5
} -result 15

test recovery-2 {a windup of 10 cycles delays the descent by 10} -body {
    lassign [ramp_case rec_b 10] lines inputs
    rails::recovery $lines $inputs 20 1.5
} -result 25

test recovery-tolerance {a wider tolerance settles earlier} -body {
    lassign [ramp_case rec_c 0] lines inputs
    expr {[rails::recovery $lines $inputs 20 3.0] < [rails::recovery $lines $inputs 20 1.5]}
} -result 1

test recovery-never {PRED stuck at the clamp fails} -body {
    set inputs [concat [repeat_list 20 32.0] [repeat_list 40 16.0]]
    set lines [record rec_d [repeat_list 60 31]]
    rails::recovery $lines $inputs 20 1.5
} -returnCodes error -match glob -result {PRED is not within*}

test recovery-start {a ramp that starts before four cycles of history fails} -body {
    lassign [ramp_case rec_e 0] lines inputs
    rails::recovery $lines $inputs 2 1.5
} -returnCodes error -match glob -result {recovery cycles*outside*}

# Garbled records
test read-fields {a line cut short fails} -body {
    rails::read_output [write_output bad_a {"0 31 1 0" "1 31 1"}]
} -returnCodes error -match glob -result {*line 2 has 3 fields*}

test read-number {a field that is not an integer fails} -body {
    rails::read_output [write_output bad_b {"0 31 1 0" "1 3x 1 0"}]
} -returnCodes error -match glob -result {*not an integer*}

test read-order {a skipped cycle fails} -body {
    rails::read_output [write_output bad_c {"0 31 1 0" "2 31 1 0"}]
} -returnCodes error -match glob -result {*is cycle 2, not 1*}

test read-range {a code past the clamp fails} -body {
    rails::read_output [write_output bad_d {"0 32 1 0"}]
} -returnCodes error -match glob -result {*out of range*}

test read-empty {an empty record fails} -body {
    rails::read_output [write_output bad_e {}]
} -returnCodes error -match glob -result {*holds no cycles}

test read-missing {a missing record fails} -body {
    rails::read_output [file join $scratch no_such_record.txt]
} -returnCodes error -match glob -result {can't read*}

file delete -force $scratch
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $skipped > 0 || $passed == 0}]
