# Known-answer tests of tools/code_diff.tcl and of the records of tools/agreement.tcl

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
set tools [file join [file dirname $here] tools]
set comparison [file join $tools code_diff.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] agreement_test_[pid]]
file mkdir $scratch

# 20 reset cycles and 200 after the release, as the agreement bench runs
set first 20
set cycles 220

proc write_lines {name lines} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    foreach line $lines {
        puts $handle $line
    }
    close $handle
    return $path
}

# Codes of a 20 LSB sine, one cycle in 40, from cycle 20, as 'cycle code dout'
proc sine_codes {} {
    global first cycles
    set codes {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set code 0
        if {$cycle >= $first} {
            set code [expr {round(20.0 * sin(2.0 * acos(-1.0) * ($cycle - $first) / 40.0))}]
        }
        lappend codes $code
    }
    return $codes
}

proc record {name codes {start 0}} {
    set lines {}
    set cycle $start
    foreach code $codes {
        lappend lines "$cycle $code [expr {$code > 0}]"
        incr cycle
    }
    return [write_lines $name $lines]
}

proc lines_of {path} {
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    return $lines
}

proc changed {codes args} {
    foreach {cycle step} $args {
        lset codes $cycle [expr {[lindex $codes $cycle] + $step}]
    }
    return $codes
}

proc run_comparison {args} {
    global comparison scratch
    set errors [file join $scratch stderr.txt]
    set status [catch {exec [info nameofexecutable] $comparison {*}$args 2> $errors} output]
    set handle [open $errors r]
    set message [string trim [read $handle]]
    close $handle
    return [dict create status $status output $output message $message]
}

proc figures {args} {
    global first cycles
    set result [run_comparison --first $first --cycles $cycles {*}$args]
    if {[dict get $result status]} {
        return -code error "code_diff failed: [dict get $result message]"
    }
    set found {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} [dict get $result output]] {
        lappend found $name $value
    }
    return $found
}

proc failure {args} {
    set result [run_comparison {*}$args]
    if {![dict get $result status]} {
        return "passed unexpectedly: [dict get $result output]"
    }
    return [dict get $result message]
}

set sine [sine_codes]
set sine_path [record sine.txt $sine]

# Known answers
test equal {a record against itself} -body {
    figures $sine_path $sine_path
} -result {max_code_diff_lsb 0 worst_cycle 20 compared_cycles 200}

test three-up {one cycle 3 LSB higher} -body {
    figures $sine_path [record up.txt [changed $sine 57 3]]
} -result {max_code_diff_lsb 3 worst_cycle 57 compared_cycles 200}

test three-down {one cycle 3 LSB lower, given first} -body {
    figures [record down.txt [changed $sine 57 -3]] $sine_path
} -result {max_code_diff_lsb 3 worst_cycle 57 compared_cycles 200}

test last-cycle {a difference in the last cycle of the record} -body {
    figures $sine_path [record last.txt [changed $sine 219 -2]]
} -result {max_code_diff_lsb 2 worst_cycle 219 compared_cycles 200}

# Unequal differences, the worst early or late, records in either order
set worst_late [record worst_late.txt [changed $sine 40 2 150 -5]]
set worst_early [record worst_early.txt [changed $sine 40 5 150 -2]]

test worst-late {2 LSB at cycle 40, 5 LSB at cycle 150} -body {
    figures $sine_path $worst_late
} -result {max_code_diff_lsb 5 worst_cycle 150 compared_cycles 200}

test worst-late-swapped {the same, records the other way round} -body {
    figures $worst_late $sine_path
} -result {max_code_diff_lsb 5 worst_cycle 150 compared_cycles 200}

test worst-early {5 LSB at cycle 40, 2 LSB at cycle 150} -body {
    figures $sine_path $worst_early
} -result {max_code_diff_lsb 5 worst_cycle 40 compared_cycles 200}

test worst-early-swapped {the same, records the other way round} -body {
    figures $worst_early $sine_path
} -result {max_code_diff_lsb 5 worst_cycle 40 compared_cycles 200}

# Sign and alignment
# The sine's code is 20 at cycles 29 to 31, and the earliest of a tie is given.
test sign-error {one record with PRED[5] read the wrong way} -body {
    figures $sine_path [record negated.txt [lmap code $sine {expr {-$code}}]]
} -result {max_code_diff_lsb 40 worst_cycle 29 compared_cycles 200}

test one-cycle-late {the same codes one cycle later, against the sine's 3 LSB steps} -body {
    figures $sine_path [record late.txt [concat 0 [lrange $sine 0 end-1]]]
} -result {max_code_diff_lsb 3 worst_cycle 21 compared_cycles 200}

test before-release {a difference at cycle 19 is not judged} -body {
    figures $sine_path [record before.txt [changed $sine 19 9]]
} -result {max_code_diff_lsb 0 worst_cycle 20 compared_cycles 200}

test at-release {a difference at cycle 20 is} -body {
    figures $sine_path [record at.txt [changed $sine 20 9 21 1]]
} -result {max_code_diff_lsb 9 worst_cycle 20 compared_cycles 200}

test renumbered {the same codes numbered from cycle 1} -body {
    failure --first $first $sine_path [record renumbered.txt $sine 1]
} -match glob -result "*renumbered.txt at cycle 1"

test skipped-cycle {a record that skips cycle 100} -body {
    failure --first $first $sine_path [write_lines skipped.txt [lreplace [lines_of $sine_path] 100 100]]
} -match glob -result "*is cycle 101 after cycle 99*"

test repeated-cycle {a record with cycle 100 twice} -body {
    set lines [lines_of $sine_path]
    failure --first $first $sine_path [write_lines repeated.txt [linsert $lines 100 [lindex $lines 100]]]
} -match glob -result "*is cycle 100 after cycle 100*"

# Inputs that must fail
test missing-file {a record that is not there} -body {
    failure $sine_path [file join $scratch absent.txt]
} -match glob -result "*can't read*"

test empty-file {an empty record} -body {
    failure $sine_path [write_lines empty.txt {}]
} -match glob -result "*is empty*"

test short-record {a record that stops at cycle 149} -body {
    failure $sine_path [record short.txt [lrange $sine 0 149]]
} -match glob -result "*holds 220 cycles and*150*"

test short-both {both records stop at cycle 149} -body {
    set short [record short_a.txt [lrange $sine 0 149]]
    failure --first $first --cycles $cycles $short $short
} -match glob -result "*holds 150 cycles, not 220*"

test cut-line {the last line lost its dout} -body {
    set lines [lines_of $sine_path]
    failure $sine_path [write_lines cut.txt [lreplace $lines end end [lrange [lindex $lines end] 0 1]]]
} -match glob -result "*line 220 has 2 fields, not 3*"

test garbled {a code that is not a number} -body {
    failure $sine_path [write_lines garbled.txt [lreplace [lines_of $sine_path] 60 60 "60 1x 1"]]
} -match glob -result "*line 61 holds '1x'*"

test fraction {a code with a fraction} -body {
    failure $sine_path [write_lines fraction.txt [lreplace [lines_of $sine_path] 60 60 "60 2.5 1"]]
} -match glob -result "*line 61 holds '2.5'*"

test out-of-range {a code beyond the 5-bit magnitude} -body {
    failure $sine_path [record wide.txt [changed $sine 70 40]]
} -match glob -result "*code 60, outside*"

test first-outside {a first cycle past the records} -body {
    failure --first 300 $sine_path $sine_path
} -match glob -result "*cycle 300 is outside*"

test one-record {only one record} -body {
    failure $sine_path
} -match glob -result "*usage*"

# Records of the agreement bench
# The bench's own procedures are loaded in an interpreter of their own.
interp create bench
bench eval [list source [file join $tools agreement.tcl]]

set vdd 1.8
set period 1e-6
set amplitude [expr {32.0 * pow(10.0, -3.0 / 20.0)}]

# VIN in LSB from the sine's start at 20.5 us
proc sine_at {time {start_phase 0.0}} {
    global amplitude
    if {$time < 20.5e-6} {
        return 0.0
    }
    return [expr {$amplitude * sin(2.0 * acos(-1.0) * 1000.0 * ($time - 20.5e-6) + $start_phase)}]
}

proc bit_levels {code dout} {
    global vdd
    set levels [list [expr {$code < 0 ? $vdd : 0.0}]]
    foreach bit {4 3 2 1 0} {
        lappend levels [expr {(abs($code) >> $bit) & 1 ? $vdd : 0.0}]
    }
    lappend levels [expr {$dout ? $vdd : 0.0}]
    return $levels
}

# A record in the layout of wrdata: PRED and DOUT step at 'step' of each
# cycle, and VIN comes from the given command at each point in time.
proc write_record {name codes {step 0.3} {input sine_at}} {
    global scratch period
    set path [file join $scratch $name]
    set handle [open $path w]
    puts $handle [join {time v(vin) v(pred5) v(pred4) v(pred3) v(pred2) v(pred1) v(pred0) v(dout)} "  "]
    set previous [lindex $codes 0]
    set cycle 0
    foreach code $codes {
        set start [expr {$cycle * $period}]
        foreach {time level_code} [list $start $previous \
                [expr {$start + ($step - 0.001) * $period}] $previous \
                [expr {$start + ($step + 0.001) * $period}] $code] {
            set row [list $time [expr {0.75 + [{*}$input $time] * 1.5 / 64.0}] \
                {*}[bit_levels $level_code [expr {$level_code > 0}]]]
            puts $handle [join [lmap value $row {format %.9e $value}] " "]
        }
        set previous $code
        incr cycle
    }
    set time [expr {$cycle * $period}]
    set row [list $time [expr {0.75 + [{*}$input $time] * 1.5 / 64.0}] {*}[bit_levels $previous [expr {$previous > 0}]]]
    puts $handle [join [lmap value $row {format %.9e $value}] " "]
    close $handle
    return $path
}

proc load {path} {
    return [bench eval [list record::read $path {time v(vin) v(pred5) v(pred4) v(pred3) v(pred2) v(pred1) v(pred0) v(dout)}]]
}

set mixed {0 0 1 -1 -2 5 -17 31 -31 0 16 -16}
set mixed_path [write_record mixed.dat $mixed]

test model-input-reset {the sine holds mid-scale in reset} -body {
    list [bench eval input_lsb 19] [bench eval reset_level 19]
} -result {0.0 0}

test model-input-release {cycle 20 takes VIN at 21 us, half a microsecond into the sine} -body {
    list [format %.4f [bench eval input_lsb 20]] [bench eval reset_level 20]
} -result {0.0712 1}

test model-input-peak {cycle 270 is a quarter period and half a cycle after the release} -body {
    format %.4f [bench eval input_lsb 270]
} -result 22.6542

test model-input-phase {a start phase of 0.3 rad} -body {
    format %.4f [bench eval input_lsb 20 0.3]
} -result [format %.4f [sine_at 21e-6 0.3]]

test model-input-file {one line a cycle, 'rst_n x'} -body {
    set path [file join $scratch model_input.txt]
    bench eval [list write_model_input $path 220]
    set lines [lines_of $path]
    list [llength $lines] [lindex $lines 0] [lindex $lines 19] [lindex $lines 20] [lindex $lines 100]
} -result [list 220 {0 0.000000} {0 0.000000} {1 0.071170} [format "1 %.6f" [sine_at 101e-6]]]

test codes-known {signed codes and DOUT read at 0.8 of each cycle} -body {
    lmap line [bench eval [list transistor_codes [load $mixed_path] 12 $vdd]] {lrange $line 1 2}
} -result {{0 0} {0 0} {1 1} {-1 0} {-2 0} {5 1} {-17 0} {31 1} {-31 0} {0 0} {16 1} {-16 0}}

test codes-cycles {cycle numbers from 0} -body {
    lmap line [bench eval [list transistor_codes [load $mixed_path] 12 $vdd]] {lindex $line 0}
} -result {0 1 2 3 4 5 6 7 8 9 10 11}

test codes-unsettled {PRED read while it steps} -body {
    bench eval [list transistor_codes [load [write_record late_step.dat $mixed 0.8]] 12 $vdd]
} -returnCodes error -match glob -result "*not settled*"

test codes-short {a record that ends before the last cycle's read} -body {
    bench eval [list transistor_codes [load $mixed_path] 13 $vdd]
} -returnCodes error -match glob -result "*record ends at*"

test codes-garbled {a field that is not a number} -body {
    set lines [lines_of $mixed_path]
    load [write_lines garbled.dat [lreplace $lines 5 5 [string map {e- x-} [lindex $lines 5]]]]
} -returnCodes error -match glob -result "*line 6 holds*not a number*"

test codes-empty {an empty record} -body {
    load [write_lines empty.dat {}]
} -returnCodes error -match glob -result "*is empty*"

test codes-no-dout {a record without DOUT} -body {
    bench eval [list record::read $mixed_path {time v(vin) v(pred5) v(ovl)}]
} -returnCodes error -match glob -result "*no column v(ovl)*"

set flat [lrepeat 60 0]

test input-matches {VIN of the record is the model's input} -body {
    bench eval [list check_input [load [write_record sine_vin.dat $flat]] 60 1.5 0.0]
} -result {}

proc one_cycle_late {time} {
    return [sine_at [expr {$time - 1e-6}]]
}

test input-late {a deck whose sine starts one cycle late} -body {
    bench eval [list check_input [load [write_record late_vin.dat $flat 0.3 one_cycle_late]] 60 1.5 0.0]
} -returnCodes error -match glob -result "*at cycle 20 where the model takes 0.0712 LSB"

proc falling {time} {
    return [expr {-[sine_at $time]}]
}

test input-falling {a deck whose sine falls from the release} -body {
    bench eval [list check_input [load [write_record falling_vin.dat $flat 0.3 falling]] 60 1.5 0.0]
} -returnCodes error -match glob -result "*-0.0712 LSB at cycle 20*"

# Start phase on the model alone
# A sine that starts 0.3 rad past its mid-scale crossing makes acquisition
# ring, and the bench must see that as a miss. The parameters are those of
# one tt run of model/params.tcl.
set model [file join [file dirname $here] build model rodvoiceadc_model]
set model_params [file join $here cases agreement_params_tt.txt]

proc model_codes {name start_phase} {
    global model model_params scratch
    if {![file executable $model]} {
        return -code error "$model is missing (make model builds it)"
    }
    set input [file join $scratch $name.in]
    set output [file join $scratch $name.out]
    bench eval [list write_model_input $input 220 $start_phase]
    exec $model +params=$model_params +input=$input +out=$output +noise=0 +seed=1
    return $output
}

test model-repeats {the model with its noise off gives the same record twice} -body {
    figures [model_codes first 0.0] [model_codes second 0.0]
} -result {max_code_diff_lsb 0 worst_cycle 20 compared_cycles 200}

test model-start-phase {a 0.3 rad start phase is seen as a miss of the 2 LSB row} -body {
    set found [figures [model_codes crossing 0.0] [model_codes late_start 0.3]]
    expr {[dict get $found max_code_diff_lsb] > 2}
} -result 1

# Summary
interp delete bench
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
