# Known-answer tests of measure/code_diff.tcl and of measure/track.tcl's own procedures

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set measure [file join $root measure]
set comparison [file join $measure code_diff.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] track_test_[pid]]
file mkdir $scratch

# 20 reset cycles and 200 after the release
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

# Codes of a 20 LSB sine, one cycle in 40, from cycle 20, as 'cycle code dout ovl'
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
        lappend lines "$cycle $code [expr {$code > 0}] 0"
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

test cut-line {the last line lost its ovl} -body {
    set lines [lines_of $sine_path]
    failure $sine_path [write_lines cut.txt [lreplace $lines end end [lrange [lindex $lines end] 0 2]]]
} -match glob -result "*line 220 has 3 fields, not 4*"

test garbled {a code that is not a number} -body {
    failure $sine_path [write_lines garbled.txt [lreplace [lines_of $sine_path] 60 60 "60 1x 1 0"]]
} -match glob -result "*line 61 holds '1x'*"

test fraction {a code with a fraction} -body {
    failure $sine_path [write_lines fraction.txt [lreplace [lines_of $sine_path] 60 60 "60 2.5 1 0"]]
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

# Procedures of the whole-converter bench
# The bench is loaded in an interpreter of its own, where it runs no main,
# and what it prints is kept in ::printed there.
interp create bench
bench eval [list source [file join $measure track.tcl]]
bench eval {
    rename puts tcl_puts
    proc puts {args} {
        if {[llength $args] == 1} {
            append ::printed [lindex $args 0] \n
        } else {
            tcl_puts {*}$args
        }
    }
}

proc printed {} {
    set text [bench eval {set ::printed}]
    bench eval {set ::printed ""}
    return $text
}

proc printed_figures {} {
    set found {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} [printed]] {
        dict set found $name $value
    }
    return $found
}

bench eval {set ::printed ""}

set vdd 1.8
set period [bench eval {set period}]
set reset_cycles [bench eval {set reset_cycles}]
set record_cycles [bench eval {set record_cycles}]
set model [file join $root build model rodvoiceadc_model]
set params_path [file join $here cases model_params_tt.txt]

# Cases of the built model are skipped without it, and a skip fails the run
::tcltest::testConstraint model [file executable $model]
if {![file executable $model]} {
    puts "$model is missing (make model builds it)"
}

proc read_params {path} {
    set values [dict create]
    set handle [open $path r]
    foreach line [split [read $handle] "\n"] {
        if {[llength $line] == 2 && [string index $line 0] ne "#"} {
            dict set values {*}$line
        }
    }
    close $handle
    return $values
}

set params [read_params $params_path]

# Synthetic records
# Times are whole nanoseconds, 500 a cycle. PRED, DOUT and OVL step at 'step'
# ns into each cycle. The state OUTN - OUTP ramps through phi2, from 375 ns
# into cycle k to 115 ns into cycle k + 1, and holds until the next phi2.
# LATCH rises at each time of 'rises' and stays high for 40 ns.
proc default_rises {cycles} {
    set rises {}
    for {set cycle 0} {$cycle < $cycles - 1} {incr cycle} {
        lappend rises [expr {500 * ($cycle + 1) + 122}]
    }
    return $rises
}

proc constant {value time} {
    return $value
}

proc write_track_record {folder rows args} {
    global vdd
    set options [dict merge [dict create -input {constant 0.0} -vrefp 1.5 -vrefn 0.0 \
        -step 250 -rises [default_rises [llength $rows]]] $args]
    set cycles [llength $rows]
    set step [dict get $options -step]
    set rises [dict get $options -rises]
    set vrefp [dict get $options -vrefp]
    set vrefn [dict get $options -vrefn]
    set lsb [expr {($vrefp - $vrefn) / 64.0}]
    set vcm [expr {($vrefp + $vrefn) / 2.0}]
    set end [expr {500 * $cycles}]

    set times [list $end]
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set base [expr {500 * $cycle}]
        lappend times $base [expr {$base + $step - 1}] [expr {$base + $step + 1}] \
            [expr {$base + 115}] [expr {$base + 375}]
    }
    foreach rise $rises {
        lappend times [expr {$rise - 1}] [expr {$rise + 1}] [expr {$rise + 40}] [expr {$rise + 42}]
    }
    set times [lmap time [lsort -integer -unique $times] {
        if {$time < 0 || $time > $end} continue
        set time
    }]

    file mkdir $folder
    set path [file join $folder track.dat]
    set handle [open $path w]
    puts $handle [join {time v(vin) v(vrefp) v(vrefn) v(pred5) v(pred4) v(pred3) v(pred2)
        v(pred1) v(pred0) v(dout) v(ovl) v(xadc.outp) v(xadc.outn) v(xadc.latch)} " "]
    foreach time $times {
        set cycle [expr {$time / 500}]
        set index [expr {$time % 500 < $step ? $cycle - 1 : $cycle}]
        set index [expr {min(max($index, 0), $cycles - 1)}]
        lassign [lindex $rows $index] code dout ovl

        set levels [list [expr {$code < 0 ? $vdd : 0.0}]]
        foreach bit {4 3 2 1 0} {
            lappend levels [expr {(abs($code) >> $bit) & 1 ? $vdd : 0.0}]
        }
        lappend levels [expr {$dout ? $vdd : 0.0}] [expr {$ovl ? $vdd : 0.0}]

        set state [state_at $rows [expr {$time - 375}]]
        set latch 0.0
        foreach rise $rises {
            if {$time >= $rise + 1 && $time <= $rise + 40} {
                set latch $vdd
            }
        }
        set x [{*}[dict get $options -input] [expr {$time / 500.0}]]
        set row [list [expr {$time * 1e-9}] [expr {$vcm + $x * $lsb}] $vrefp $vrefn {*}$levels \
            [expr {0.9 - $state / 2.0}] [expr {0.9 + $state / 2.0}] $latch]
        puts $handle [join [lmap value $row {format %.17g $value}] " "]
    }
    close $handle
    return $path
}

# State at 'offset' ns after the start of a phi2
proc state_at {rows offset} {
    set cycle [expr {$offset / 500}]
    set into [expr {$offset - 500 * $cycle}]
    set after [state_of $rows $cycle]
    if {$into >= 240} {
        return $after
    }
    set before [state_of $rows [expr {$cycle - 1}]]
    return [expr {$before + ($after - $before) * $into / 240.0}]
}

proc state_of {rows cycle} {
    if {$cycle < 0} {
        return 0.0
    }
    return [lindex $rows [expr {min($cycle, [llength $rows] - 1)}] 3]
}

proc load_record {folder} {
    return [bench eval [list read_record $folder]]
}

proc codes_only {rows} {
    return [lmap row $rows {lrange $row 0 2}]
}

# The model's charge equation, written out from the parameter file
proc model_step {x_a x_b code dout before} {
    global params
    set vrefp [dict get $params vrefp]
    set vrefn [dict get $params vrefn]
    set lsb [expr {($vrefp - $vrefn) / 64.0}]
    set vcm [expr {($vrefp + $vrefn) / 2.0}]
    set swing [expr {$vrefp - $vrefn}]
    set steps [dict create \
        ah [expr {$vrefp - ($vcm + $x_a * $lsb)}] al [expr {$vrefn - ($vcm + $x_a * $lsb)}] \
        bh [expr {($vcm + $x_b * $lsb) - $vrefp}] bl [expr {($vcm + $x_b * $lsb) - $vrefn}]]
    for {set bit 0} {$bit < 5} {incr bit} {
        set plate [expr {(abs($code) >> $bit) & 1 ? ($code < 0 ? $swing : -$swing) : 0.0}]
        dict set steps dp$bit $plate
        dict set steps dn$bit [expr {-$plate}]
    }
    dict set steps dpx [expr {$dout ? -$swing : $swing}]
    dict set steps dnx [expr {$dout ? $swing : -$swing}]
    set charge 0.0
    dict for {net plate} $steps {
        set charge [expr {$charge + ([dict get $params cap_${net}_sp] - [dict get $params cap_${net}_sn]) * $plate}]
    }
    set ci [dict get $params ci_ff]
    set leak [expr {1.0 / (1.0 + [dict get $params cap_sp_total] / ($ci * (1.0 + [dict get $params ota_gain])))}]
    return [expr {$leak * ($before + $charge / $ci)}]
}

set volts_per_lsb [expr {([model_step 1 1 0 0 0] - [model_step -1 -1 0 0 0]) / 2.0}]

proc no_error {cycle x} {
    return 0.0
}

# Loop rows 'code dout ovl state' of a first-order loop around the model's
# equation. The state after each phi2 is the model's from the state before
# plus 'error' LSB, a command given the cycle and the input; the predictor
# starts at the input at the release and steps one LSB a cycle.
proc loop_rows {input cycles {error no_error}} {
    global reset_cycles volts_per_lsb
    set rows [lrepeat $reset_cycles {0 0 0 0.0}]
    set code [expr {round([{*}$input $reset_cycles])}]
    set dout 0
    set state 0.0
    for {set cycle $reset_cycles} {$cycle < $cycles} {incr cycle} {
        set x_a [{*}$input [expr {$cycle + 0.75}]]
        set x_b [{*}$input [expr {$cycle + 1.25}]]
        set state [expr {[model_step $x_a $x_b $code $dout $state]
            + $volts_per_lsb * [{*}$error $cycle [expr {($x_a + $x_b) / 2.0}]]}]
        lappend rows [list $code $dout 0 $state]
        set dout [expr {$state > 0.0}]
        set code [expr {max(-31, min(31, $code + ($dout ? 1 : -1)))}]
    }
    return $rows
}

# -15 LSB at the release, rising 0.15 LSB a cycle
proc ramp {time} {
    return [expr {-15.0 + 0.15 * ($time - 20.0)}]
}

proc residual_rows {path} {
    return [lmap line [lines_of $path] {regexp -all -inline {\S+} $line}]
}

# The known-answer cases hold the input lag at zero, and the lag's own
# cases below fit it.
proc run_residual {name rows {lag 0.0} {input ramp}} {
    global scratch params_path record_cycles vdd
    set folder [file join $scratch $name]
    write_track_record $folder $rows -input $input
    file copy -force $params_path [file join $folder params.txt]
    set record [load_record $folder]
    set codes [bench eval [list transistor_codes $record $record_cycles $vdd]]
    set path [bench eval [list state_residual $folder $record $codes [read_params $params_path] $record_cycles $vdd $lag]]
    set found [printed_figures]
    bench eval [list run_measurement "the residual fit" {} residual.tcl $path]
    return [list $path [dict merge $found [printed_figures]]]
}

test bench-period {the records here are drawn at the bench's 500 ns period} -body {
    set period
} -result 500e-9

# input_lsb
set mixed {0 0 1 -1 -2 5 -17 31 -31 0 16 -16}
set mixed_rows [lmap code $mixed {list $code [expr {$code > 0}] [expr {abs($code) == 31}] 0.0}]
set mixed_folder [file join $scratch mixed]
write_track_record $mixed_folder $mixed_rows -input {ramp}
set mixed_record [load_record $mixed_folder]

test input-lsb {VIN in LSB from mid-scale, between timepoints} -body {
    format %.6f [bench eval [list input_lsb $mixed_record 3.4e-6]]
} -result [format %.6f [ramp 6.8]]

test input-lsb-references {VREFP 1.4 V and VREFN 0.2 V, so 18.75 mV an LSB about 0.8 V} -body {
    set folder [file join $scratch references]
    write_track_record $folder $mixed_rows -input {constant -7.25} -vrefp 1.4 -vrefn 0.2
    format %.6f [bench eval [list input_lsb [load_record $folder] 2.2e-6]]
} -result -7.250000

test input-lsb-swapped {VREFP below VREFN} -body {
    set folder [file join $scratch swapped]
    write_track_record $folder $mixed_rows -vrefp 0.0 -vrefn 1.5
    bench eval [list input_lsb [load_record $folder] 2.2e-6]
} -returnCodes error -match glob -result "VREFP (*) is not above VREFN (*) at *"

# transistor_codes
test codes-known {signed code, DOUT and OVL read at 0.8 of each cycle} -body {
    lmap line [bench eval [list transistor_codes $mixed_record 12 $vdd]] {lrange $line 1 3}
} -result [codes_only $mixed_rows]

test codes-cycles {cycle numbers from 0} -body {
    lmap line [bench eval [list transistor_codes $mixed_record 12 $vdd]] {lindex $line 0}
} -result {0 1 2 3 4 5 6 7 8 9 10 11}

test codes-file {one line a cycle, 'cycle code dout ovl', as code_diff.tcl reads it} -body {
    set path [file join $scratch transistor_codes.txt]
    bench eval [list write_lines $path [bench eval [list transistor_codes $mixed_record 12 $vdd]]]
    lrange [lines_of $path] 6 8
} -result {{6 -17 0 0} {7 31 1 1} {8 -31 0 1}}

test codes-unsettled {PRED read while it steps} -body {
    set folder [file join $scratch late_step]
    write_track_record $folder $mixed_rows -step 400
    bench eval [list transistor_codes [load_record $folder] 12 $vdd]
} -returnCodes error -match glob -result "*not settled*"

test codes-ovl-unsettled {OVL half way at the read} -body {
    set path [file join $scratch ovl_half.dat]
    set lines [lines_of [file join $mixed_folder track.dat]]
    set handle [open $path w]
    puts $handle [lindex $lines 0]
    foreach line [lrange $lines 1 end] {
        puts $handle [join [lreplace $line 11 11 0.9] " "]
    }
    close $handle
    bench eval [list transistor_codes [bench eval [list record::read $path {time v(vin) v(vrefp) v(vrefn)
        v(pred5) v(pred4) v(pred3) v(pred2) v(pred1) v(pred0) v(dout) v(ovl)}]] 12 $vdd]
} -returnCodes error -match glob -result "OVL is at 0.9 V at *cycle 0*not settled*"

test codes-short {a record that ends before the last cycle's read} -body {
    bench eval [list transistor_codes $mixed_record 13 $vdd]
} -returnCodes error -match glob -result "*record ends at*"

test codes-garbled {a field that is not a number} -body {
    set lines [lines_of [file join $mixed_folder track.dat]]
    set folder [file join $scratch garbled]
    file mkdir $folder
    write_lines garbled/track.dat [lreplace $lines 5 5 [string map {e- x-} [lindex $lines 5]]]
    load_record $folder
} -returnCodes error -match glob -result "*line 6 holds*not a number*"

test codes-empty {an empty record} -body {
    file mkdir [file join $scratch empty]
    write_lines empty/track.dat {}
    load_record [file join $scratch empty]
} -returnCodes error -match glob -result "*is empty*"

test codes-no-latch {a record without LATCH} -body {
    set lines [lines_of [file join $mixed_folder track.dat]]
    file mkdir [file join $scratch no_latch]
    write_lines no_latch/track.dat [lmap line $lines {join [lrange $line 0 end-1] " "}]
    load_record [file join $scratch no_latch]
} -returnCodes error -match glob -result "*no column v(xadc.latch)"

# latch_states
# Rows of states 0.01 V times the cycle, so each read shows its own cycle
set state_rows {}
for {set cycle 0} {$cycle < 12} {incr cycle} {
    lappend state_rows [list 0 0 0 [expr {0.01 * $cycle}]]
}

proc latch_record {name rises} {
    global scratch state_rows
    set folder [file join $scratch $name]
    write_track_record $folder $state_rows -rises $rises
    return [load_record $folder]
}

test latch-crossing {rising crossings of half the supply, interpolated between timepoints} -body {
    set record [dict create time {0 1e-9 4e-9 5e-9 6e-9 7e-9 8e-9} v(xadc.latch) {0 0 1.2 1.8 0.9 0.9 1.8}]
    lmap time [bench eval [list record::rising_crossings $record v(xadc.latch) 0.9]] {format %.3e $time}
} -result {3.250e-09}

test latch-states {OUTN - OUTP at the one LATCH rise that ends each phi2} -body {
    set states [bench eval [list latch_states [latch_record latch_once [default_rises 12]] 2 10 $vdd]]
    lmap {cycle state} $states {list $cycle [format %.4f $state]}
} -result {{2 0.0200} {3 0.0300} {4 0.0400} {5 0.0500} {6 0.0600} {7 0.0700} {8 0.0800} {9 0.0900} {10 0.1000}}

test latch-states-missing {no LATCH rise at the end of phi2 of cycle 6} -body {
    set rises [lsearch -all -inline -not -exact [default_rises 12] [expr {500 * 7 + 122}]]
    bench eval [list latch_states [latch_record latch_missing $rises] 2 10 $vdd]
} -returnCodes error -result "LATCH rises 0 times at the end of phi2 of cycle 6, not once"

test latch-states-twice {a second LATCH rise in phi1 of cycle 7} -body {
    set rises [lsort -integer [concat [default_rises 12] [expr {500 * 7 + 200}]]]
    bench eval [list latch_states [latch_record latch_twice $rises] 2 10 $vdd]
} -returnCodes error -result "LATCH rises 2 times at the end of phi2 of cycle 6, not once"

test latch-states-late {a LATCH rise in phi2 instead of at its end} -body {
    set rises [lmap rise [default_rises 12] {expr {$rise == 500 * 5 + 122 ? 500 * 5 + 300 : $rise}}]
    bench eval [list latch_states [latch_record latch_late $rises] 2 10 $vdd]
} -returnCodes error -result "LATCH rises 0 times at the end of phi2 of cycle 4, not once"

# state_residual through the model's replay
# A record on the model's own equation leaves no residual, an offset added
# to every cycle's state is its mean, and a cubic of the input is fitted.
test replay-volts-per-lsb {one LSB of input in state volts, from the model's replay} -constraints model -body {
    lassign [run_residual exact [loop_rows ramp $record_cycles]] path found
    expr {abs([dict get $found state_volts_per_lsb] - $volts_per_lsb) < 1e-6}
} -result 1

test replay-exact {states on the model's equation: no residual} -constraints model -body {
    lassign [run_residual exact [loop_rows ramp $record_cycles]] path found
    set worst 0.0
    foreach row [residual_rows $path] {
        set worst [expr {max($worst, abs([lindex $row 2]))}]
    }
    list [expr {$worst < 1e-5}] [expr {abs([dict get $found residual_mean_lsb]) < 1e-5}] \
        [expr {[dict get $found residual_rms_lsb] < 1e-5}] [dict get $found residual_cycles]
} -result {1 1 1 199}

test replay-exact-skipped {the release cycle is left out, and nothing else} -constraints model -body {
    lassign [run_residual exact [loop_rows ramp $record_cycles]] path found
    set cycles [lmap row [residual_rows $path] {lindex $row 0}]
    list [dict get $found residual_skipped_reset] [dict get $found residual_skipped_overload] \
        [dict get $found residual_skipped_clip] [lindex $cycles 0] [lindex $cycles end]
} -result {1 0 0 21 219}

test replay-input {each residual's input is the mean of A's and B's samples} -constraints model -body {
    lassign [run_residual exact [loop_rows ramp $record_cycles]] path found
    lrange [lindex [residual_rows $path] [expr {100 - 21}]] 0 1
} -result [list 100 [format %.6f [ramp 101.0]]]

proc offset {lsb cycle x} {
    return $lsb
}

test replay-offset {0.25 LSB added to the state in every cycle} -constraints model -body {
    lassign [run_residual offset [loop_rows ramp $record_cycles {offset 0.25}]] path found
    list [dict get $found residual_mean_lsb] [dict get $found residual_rms_lsb]
} -result {0.25000 0.25000}

test replay-offset-negative {0.4 LSB taken off the state in every cycle} -constraints model -body {
    lassign [run_residual offset_negative [loop_rows ramp $record_cycles {offset -0.4}]] path found
    list [dict get $found residual_mean_lsb] [dict get $found residual_rms_lsb]
} -result {-0.40000 0.40000}

proc one_cycle {target lsb cycle x} {
    return [expr {$cycle == $target ? $lsb : 0.0}]
}

test replay-one-cycle {an error in one cycle stays in that cycle} -constraints model -body {
    lassign [run_residual one_cycle [loop_rows ramp $record_cycles {one_cycle 100 1.0}]] path found
    lmap row [residual_rows $path] {
        if {abs([lindex $row 2]) < 1e-5} continue
        list [lindex $row 0] [format %.4f [lindex $row 2]]
    }
} -result {{100 1.0000}}

set cubic {0.05 -0.012 4e-4 -2.5e-5}

proc cubic_of {coefficients cycle x} {
    lassign $coefficients a b c d
    return [expr {$a + $x * ($b + $x * ($c + $x * $d))}]
}

proc near {coefficients found} {
    set result {}
    foreach expected $coefficients name {a b c d} {
        lappend result [expr {abs([dict get $found residual_fit_$name] - $expected) <= 1e-3 * abs($expected)}]
    }
    return $result
}

test replay-cubic {a residual that is a cubic of the input is fitted} -constraints model -body {
    lassign [run_residual cubic [loop_rows ramp $record_cycles [list cubic_of $cubic]]] path found
    near $cubic $found
} -result {1 1 1 1}

# Input lag
# -15 LSB held to cycle 60, then rising 0.3 LSB a cycle, so a lag and a cubic
# of the input can be told apart
proc hold_ramp {time} {
    return [expr {$time < 60.0 ? -15.0 : -15.0 + 0.3 * ($time - 60.0)}]
}

# The same input 12 ns (0.024 cycles) late
proc late_hold_ramp {time} {
    return [hold_ramp [expr {$time - 0.024}]]
}

test replay-lag-fit {states that saw the input 12 ns late give that lag and no residual} -constraints model -body {
    lassign [run_residual lag_fit [loop_rows late_hold_ramp $record_cycles] fit hold_ramp] path found
    list [dict get $found residual_input_lag_ns] [expr {[dict get $found residual_rms_lsb] < 1e-4}]
} -result {12.0 1}

test replay-lag-zero {states without a lag give a lag of zero} -constraints model -body {
    lassign [run_residual lag_zero [loop_rows hold_ramp $record_cycles] fit hold_ramp] path found
    list [dict get $found residual_input_lag_ns] [expr {[dict get $found residual_rms_lsb] < 1e-4}]
} -result {0.0 1}

test replay-lag-cubic {a lag and a cubic of the input together are both found} -constraints model -body {
    lassign [run_residual lag_cubic [loop_rows late_hold_ramp $record_cycles [list cubic_of $cubic]] \
        fit hold_ramp] path found
    list [dict get $found residual_input_lag_ns] {*}[near $cubic $found]
} -result {12.0 1 1 1 1}

test replay-lag-ramp-only {a steady ramp cannot tell a lag from an offset} -constraints model -body {
    run_residual lag_ramp [loop_rows ramp $record_cycles] fit ramp
} -returnCodes error -result "the record's input does not separate a lag from a cubic of VIN"

# Cycles that are left out: overloads, and states beyond half the clip level
test replay-skipped {overloads in cycles 60 and 130, states of +0.5 V and -0.5 V at cycles 80 and 150} -constraints model -body {
    set rows [loop_rows ramp $record_cycles]
    foreach cycle {60 130} {
        lset rows $cycle 2 1
    }
    lset rows 80 3 0.5
    lset rows 150 3 -0.5
    lassign [run_residual skipped $rows] path found
    set cycles [lmap row [residual_rows $path] {lindex $row 0}]
    list [dict get $found residual_skipped_overload] [dict get $found residual_skipped_clip] \
        [dict get $found residual_cycles] [lmap cycle {60 80 81 130 150 151} {expr {$cycle in $cycles}}] \
        [expr {abs([dict get $found residual_mean_lsb]) < 1e-5}]
} -result {2 4 193 {0 0 0 0 0 0} 1}

test replay-none {every cycle an overload} -constraints model -body {
    set rows [lmap row [loop_rows ramp $record_cycles] {lreplace $row 2 2 1}]
    run_residual none $rows
} -returnCodes error -result "no cycle of the record can be replayed"

test replay-latch-missing {a LATCH edge missing from the record fails the residual} -constraints model -body {
    set folder [file join $scratch residual_latch]
    set rows [loop_rows ramp $record_cycles]
    write_track_record $folder $rows -input ramp \
        -rises [lsearch -all -inline -not -exact [default_rises $record_cycles] [expr {500 * 91 + 122}]]
    file copy -force $params_path [file join $folder params.txt]
    set record [load_record $folder]
    bench eval [list state_residual $folder $record [bench eval [list transistor_codes $record $record_cycles $vdd]] \
        $params $record_cycles $vdd]
} -returnCodes error -result "LATCH rises 0 times at the end of phi2 of cycle 90, not once"

# The model's replay on bad lines
proc replay_failure {name lines} {
    global params_path scratch
    set path [write_lines $name $lines]
    set output [file join $scratch $name.out]
    set status [catch {bench eval [list run_model [list +params=$params_path +replay=$path] $output]} message]
    return [list $status [file exists $output] $message]
}

test replay-code-range {code 40} -constraints model -body {
    replay_failure code40.txt {{0.5 0.5 3 1 0.01} {0.5 0.5 40 1 0.01}}
} -match glob -result {1 0 {*code40.txt:2: code 40 is not an integer from -31 to 31*}}

test replay-dout {DOUT 2} -constraints model -body {
    replay_failure dout2.txt {{0.5 0.5 3 2 0.01}}
} -match glob -result {1 0 {*dout2.txt:1: dout 2 is not 0 or 1*}}

test replay-missing-field {a line without its state} -constraints model -body {
    replay_failure short.txt {{0.5 0.5 3 1 0.01} {0.5 0.5 3 1}}
} -match glob -result {1 0 {*short.txt:2: expected 'x_a x_b code dout state_v'*}}

test replay-extra-field {a line with a sixth field} -constraints model -body {
    replay_failure long.txt {{0.5 0.5 3 1 0.01 7}}
} -match glob -result {1 0 {*long.txt:1: expected 'x_a x_b code dout state_v'*}}

test replay-garbled {a state that is not a number} -constraints model -body {
    replay_failure garbled_state.txt {{0.5 0.5 3 1 0.0x1}}
} -match glob -result {1 0 {*bad number*state_v: '0.0x1'*}}

test replay-empty {a replay of no lines} -constraints model -body {
    replay_failure empty_replay.txt {}
} -match glob -result {1 0 {*has no lines*}}

test model-no-params {the model without its parameters} -constraints model -body {
    bench eval [list run_model [list +params=[file join $scratch absent.txt] +replay=$params_path] \
        [file join $scratch absent.out]]
} -returnCodes error -match glob -result "the model failed (*cannot read parameters*"

# model_codes and the code comparison through the bench's names
# VIN of the bench: -27.7 LSB to cycle 76, -5 LSB from cycle 109 to 115,
# then 0.1 LSB a cycle for 100 cycles, and held
proc bench_input {time} {
    foreach {start end from to} {0 76 -27.7 -27.7 76 109 -27.7 -5.0 109 115 -5.0 -5.0 115 215 -5.0 5.0} {
        if {$time <= $end} {
            return [expr {$from + ($to - $from) * ($time - $start) / double($end - $start)}]
        }
    }
    return 5.0
}

set model_folder [file join $scratch model]
write_track_record $model_folder [lrepeat $record_cycles {0 0 0 0.0}] -input bench_input
file copy -force $params_path [file join $model_folder params.txt]
set model_record [load_record $model_folder]

test model-input {one line a cycle, 'rst_n x', with x VIN at the cycle's end} -constraints model -body {
    bench eval [list model_codes $model_folder $model_record $record_cycles]
    set lines [lines_of [file join $model_folder model_input.txt]]
    list [llength $lines] [lindex $lines 0] [lindex $lines 19] [lindex $lines 20] [lindex $lines 90] [lindex $lines 150]
} -result [list 221 {0 -27.700000} {0 -27.700000} {1 -27.700000} [format "1 %.6f" [bench_input 91]] {1 -1.400000}]

test model-codes {the model acquires -27.7 LSB and holds it} -constraints model -body {
    set lines [lines_of [bench eval [list model_codes $model_folder $model_record $record_cycles]]]
    set sum 0
    foreach line [lrange $lines 58 76] {
        incr sum [lindex $line 1]
    }
    list [llength $lines] [lindex $lines 20] [expr {abs($sum / 19.0 + 27.7) < 1.0}]
} -result {221 {20 0 0 0} 1}

test model-repeats {the model with its noise off gives the same codes twice} -constraints model -body {
    set first_path [bench eval [list model_codes $model_folder $model_record $record_cycles]]
    set first_lines [lines_of $first_path]
    expr {[lines_of [bench eval [list model_codes $model_folder $model_record $record_cycles]]] eq $first_lines}
} -result 1

proc compare_bench {rows} {
    global scratch model_folder record_cycles reset_cycles vdd
    printed
    set folder [file join $scratch compared]
    write_track_record $folder $rows -input bench_input
    set path [file join $folder transistor_codes.txt]
    bench eval [list write_lines $path [bench eval [list transistor_codes [load_record $folder] $record_cycles $vdd]]]
    bench eval [list run_measurement "the code comparison" \
        {worst_cycle code_diff_worst_cycle compared_cycles code_diff_cycles} \
        code_diff.tcl --first $reset_cycles --cycles $record_cycles $path [file join $model_folder model_codes.txt]]
    return [printed]
}

proc model_rows {} {
    global model_folder model_record record_cycles
    set lines [lines_of [bench eval [list model_codes $model_folder $model_record $record_cycles]]]
    return [lmap line $lines {concat [lrange $line 1 3] 0.0}]
}

test model-agrees {transistor codes equal to the model's, under the bench's figure names} -constraints model -body {
    compare_bench [model_rows]
} -result "max_code_diff_lsb = 0\ncode_diff_worst_cycle = 20\ncode_diff_cycles = 201\n"

test model-differs {the transistors 3 LSB below the model at cycle 150} -constraints model -body {
    set rows [model_rows]
    lset rows 150 0 [expr {[lindex $rows 150 0] - 3}]
    compare_bench $rows
} -result "max_code_diff_lsb = 3\ncode_diff_worst_cycle = 150\ncode_diff_cycles = 201\n"

test measurement-fails {a comparison that can't read its record fails under its label} -body {
    bench eval [list run_measurement "the code comparison" {} code_diff.tcl $sine_path [file join $scratch absent.txt]]
} -returnCodes error -match glob -result "the code comparison failed: *can't read*absent.txt*"

# measure/residual.tcl on its own
proc residual_file {name rows} {
    return [write_lines $name [lmap row $rows {join $row " "}]]
}

proc run_fit {args} {
    global measure scratch
    set errors [file join $scratch stderr.txt]
    set status [catch {exec [info nameofexecutable] [file join $measure residual.tcl] {*}$args 2> $errors} output]
    set handle [open $errors r]
    set message [string trim [read $handle]]
    close $handle
    if {$status} {
        return -code error $message
    }
    set found {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set found $name $value
    }
    return $found
}

set fit_rows {}
for {set cycle 21} {$cycle < 220} {incr cycle} {
    set x [expr {-15.0 + 0.15 * ($cycle - 20)}]
    lappend fit_rows [list $cycle [format %.6f $x] [format %.7f [cubic_of $cubic $cycle $x]]]
}
set fit_path [residual_file fit.txt $fit_rows]

test fit-cubic {the fit of an exact cubic} -body {
    near $cubic [run_fit $fit_path]
} -result {1 1 1 1}

test fit-figures {mean, rms and count of a residual of 0.1 and -0.3 LSB in turn} -body {
    set rows {}
    for {set cycle 0} {$cycle < 120} {incr cycle} {
        lappend rows [list $cycle [expr {$cycle / 4.0 - 15}] [expr {$cycle % 2 ? -0.3 : 0.1}]]
    }
    set found [run_fit [residual_file alternate.txt $rows]]
    list [dict get $found residual_mean_lsb] [dict get $found residual_rms_lsb] [dict get $found residual_cycles]
} -result {-0.10000 0.22361 120}

test fit-missing {a residual file that is not there} -body {
    run_fit [file join $scratch absent_residual.txt]
} -returnCodes error -match glob -result "residual: can't read *absent_residual.txt*"

test fit-garbled {a residual that is not a number} -body {
    run_fit [residual_file garbled_fit.txt [lreplace $fit_rows 50 50 {71 -7.500000 0.0x3}]]
} -returnCodes error -match glob -result "*line 51 holds '0.0x3', which is not a number"

test fit-fields {a line of two fields} -body {
    run_fit [residual_file cut_fit.txt [lreplace $fit_rows 50 50 {71 -7.500000}]]
} -returnCodes error -match glob -result "*line 51 has 2 fields, not 3"

test fit-order {two cycles out of order} -body {
    run_fit [residual_file order_fit.txt [lreplace $fit_rows 50 51 [lindex $fit_rows 51] [lindex $fit_rows 50]]]
} -returnCodes error -match glob -result "*line 52 is cycle 71 after cycle 72"

test fit-repeated {a cycle given twice} -body {
    run_fit [residual_file repeated_fit.txt [linsert $fit_rows 50 [lindex $fit_rows 50]]]
} -returnCodes error -match glob -result "*line 52 is cycle 71 after cycle 71"

test fit-too-few {99 cycles against the 100 needed} -body {
    run_fit [residual_file few_fit.txt [lrange $fit_rows 0 98]]
} -returnCodes error -match glob -result "*holds 99 usable cycles, fewer than 100"

test fit-too-few-given {fewer cycles than --min-cycles} -body {
    run_fit --min-cycles 200 $fit_path
} -returnCodes error -match glob -result "*holds 199 usable cycles, fewer than 200"

test fit-empty {an empty residual file} -body {
    run_fit [residual_file empty_fit.txt {}]
} -returnCodes error -match glob -result "*holds 0 usable cycles*"

test fit-one-input {every cycle at one input, which fixes no cubic} -body {
    run_fit [residual_file flat_fit.txt [lmap row $fit_rows {lreplace $row 1 1 2.5}]]
} -returnCodes error -match glob -result "*do not determine a cubic"

# Summary
interp delete bench
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
file delete -force $scratch
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $skipped > 0 || $passed == 0}]
