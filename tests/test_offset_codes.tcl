# Known-answer tests of the offset-codes figures

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches offset_codes.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] offset_codes_test_[pid]]
file mkdir $scratch

proc write_file {name text} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Deck figures of five cases: a step of 50 mV a cycle (one LSB of 25 mV in),
# states alternating 0 and +50 mV from cycle 7 to 15, and the given drift a
# cycle in volts.
proc ideal_state {cycle} {
    expr {$cycle % 2 ? 0.0 : 0.05}
}

proc deck_figures {drifts} {
    set figures [dict create lsb_mv 25.0]
    foreach {case code} $offset_codes::cases drift $drifts {
        for {set cycle 7} {$cycle <= 15} {incr cycle} {
            dict set figures state${cycle}_${case}_v [ideal_state $cycle]
        }
        dict set figures drift_${case}_v $drift
        dict set figures step_${case}_v 0.05
    }
    return $figures
}

# Model states after cycles 8 to 15 that give the given drift a cycle
proc model_states {drifts} {
    set states {}
    foreach drift $drifts {
        for {set cycle 8} {$cycle <= 15} {incr cycle} {
            lappend states [expr {[ideal_state $cycle] + $drift}]
        }
    }
    return $states
}

proc rounded {result keys} {
    lmap key $keys {format %.3f [dict get $result $key]}
}

# Reading the model's states
test read-states {ten states are read in order} -body {
    offset_codes::read_states [write_file good.txt "1.0e-03\n-2.5e-02\n3\n4\n5\n6\n7\n8\n9\n1.0e+01\n"] 10
} -result {1.0e-03 -2.5e-02 3 4 5 6 7 8 9 1.0e+01}

test read-states-short {a short output fails} -body {
    offset_codes::read_states [write_file short.txt "1\n2\n3\n"] 10
} -returnCodes error -match glob -result {*holds 3 states, expected 10}

test read-states-garbled {a garbled line fails} -body {
    offset_codes::read_states [write_file garbled.txt "1\n2\nstate\n4\n5\n6\n7\n8\n9\n10\n"] 10
} -returnCodes error -match glob -result {*'state' is not a state}

test read-states-nan {a nan fails} -body {
    offset_codes::read_states [write_file nan.txt "1\n2\nnan\n4\n5\n6\n7\n8\n9\n10\n"] 10
} -returnCodes error -match glob -result {*is not a state}

test read-states-empty {an empty output fails} -body {
    offset_codes::read_states [write_file empty.txt ""] 10
} -returnCodes error -match glob -result {*holds 0 states, expected 10}

# Replay lines
test replay-dout {a rising state is DOUT = 0 and a falling one DOUT = 1} -body {
    lrange [offset_codes::replay_lines [deck_figures {0 0 0 0 0}]] 0 2
} -result {{-31 -31 -31 0 0.0} {-31 -31 -31 1 0.05} {-31 -31 -31 0 0.0}}

test replay-codes {each case replays its own code for eight cycles} -body {
    set lines [offset_codes::replay_lines [deck_figures {0 0 0 0 0}]]
    list [llength $lines] [lsort -unique -integer [lmap line [lrange $lines 8 15] {lindex $line 0}]] \
        [lindex $lines end 0]
} -result {40 -16 31}

test replay-alternation {a DOUT that does not alternate fails} -body {
    set figures [deck_figures {0 0 0 0 0}]
    dict set figures state12_p16_v -0.05
    offset_codes::replay_lines $figures
} -returnCodes error -match glob -result {case p16: DOUT did not alternate in cycle 12}

test replay-missing {a missing state fails} -body {
    offset_codes::replay_lines [dict remove [deck_figures {0 0 0 0 0}] state14_0_v]
} -returnCodes error -match glob -result {*state14_0_v*}

# Figures: a drift of 1 mV a cycle on a 50 mV step is 0.02 LSB, 0.5 mV at 25 mV an LSB
test offsets-signed {offsets keep their sign and scale} -body {
    set result [offset_codes::figures [deck_figures {1e-3 -2e-3 0 2e-4 -1e-4}] [model_states {0 0 0 0 0}]]
    rounded $result {offset_code_m31_mv offset_code_m16_mv offset_code_0_mv offset_code_p16_mv offset_code_p31_mv}
} -result {0.500 -1.000 0.000 0.100 -0.050}

test offsets-worst-low {the worst of -31, 0 and +31 is taken, -16 and +16 left out} -body {
    set result [offset_codes::figures [deck_figures {-1e-3 -4e-3 2e-4 4e-3 4e-4}] [model_states {0 0 0 0 0}]]
    format %.3f [dict get $result offset_codes_mv]
} -result {0.500}

test offsets-worst-high {the worst is found in the other order too} -body {
    set result [offset_codes::figures [deck_figures {4e-4 0 2e-4 0 -1e-3}] [model_states {0 0 0 0 0}]]
    format %.3f [dict get $result offset_codes_mv]
} -result {0.500}

test transfer-offset {an equal difference at every code is an offset, not a transfer error} -body {
    set result [offset_codes::figures [deck_figures {3e-5 3e-5 3e-5 3e-5 3e-5}] [model_states {1e-5 1e-5 1e-5 1e-5 1e-5}]]
    rounded $result {transfer_offset_uv transfer_diff_uv}
} -result {10.000 0.000}

test transfer-slope {a difference that grows with the code is read against code 0} -body {
    set result [offset_codes::figures [deck_figures {-2e-5 -1e-5 0 1e-5 2e-5}] [model_states {0 0 0 0 0}]]
    concat [rounded $result {transfer_diff_m31_uv transfer_diff_m16_uv transfer_diff_0_uv transfer_diff_p16_uv transfer_diff_p31_uv}] \
        [rounded $result {transfer_diff_uv}]
} -result {-10.000 -5.000 0.000 5.000 10.000 10.000}

test transfer-model {the model's own drift is taken off} -body {
    set result [offset_codes::figures [deck_figures {2e-5 0 0 0 4e-5}] [model_states {1e-5 0 0 0 -2e-5}]]
    rounded $result {transfer_diff_m31_uv transfer_diff_p31_uv model_code_p31_uv transfer_diff_uv}
} -result {5.000 30.000 -10.000 30.000}

test transfer-worst-order {the worst difference is found in both orders} -body {
    set first [offset_codes::figures [deck_figures {-6e-5 2e-5 0 0 0}] [model_states {0 0 0 0 0}]]
    set second [offset_codes::figures [deck_figures {0 0 0 2e-5 -6e-5}] [model_states {0 0 0 0 0}]]
    list [format %.3f [dict get $first transfer_diff_uv]] [format %.3f [dict get $second transfer_diff_uv]]
} -result {30.000 30.000}

test figures-no-step {a case without a step fails} -body {
    set figures [deck_figures {0 0 0 0 0}]
    dict set figures step_m16_v 0.0
    offset_codes::figures $figures [model_states {0 0 0 0 0}]
} -returnCodes error -match glob -result {case m16 has no step}

file delete -force $scratch
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $skipped > 0 || $passed == 0}]
