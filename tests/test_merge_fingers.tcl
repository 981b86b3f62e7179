# Known-answer tests of tools/merge_fingers.tcl

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
set tool [file join [file dirname $here] tools merge_fingers.tcl]
set case [file join $here cases merge_fingers_block.spice]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] merge_fingers_test_[pid]]
file mkdir $scratch

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# status, then the output netlist's lines that are not comments
proc merge {source} {
    global tool scratch
    set output [file join $scratch out.spice]
    file delete $output
    set status [catch {exec [info nameofexecutable] $tool $source block $output 2>@1} message]
    if {$status} {
        return [list 1 $message]
    }
    set lines {}
    foreach line [split [read_text $output] \n] {
        if {$line ne "" && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    return [list 0 $lines]
}

# the merged transistor whose channel joins the two nets, with its parameters as a dict
proc transistor {lines gate length} {
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match XM* [lindex $fields 0]] && [lindex $fields 2] eq $gate
                && [string match "*l=$length *" "$line "]} {
            set values [dict create drain [lindex $fields 1] source [lindex $fields 3] model [lindex $fields 5]]
            foreach field [lrange $fields 6 end] {
                lassign [split $field =] key value
                dict set values $key $value
            }
            return $values
        }
    }
    return {}
}

# junction area and perimeter on one net, whichever way the finger was written
proc junction {values net} {
    if {[dict get $values drain] eq $net} {
        return [list [dict get $values ad] [dict get $values pd]]
    }
    return [list [dict get $values as] [dict get $values ps]]
}

proc reversed_case {} {
    global case scratch
    set text [read_text $case]
    set first [lsearch -inline -all [split $text \n] {X0 *}]
    set second [lsearch -inline -all [split $text \n] {X1 *}]
    set text [string map [list $first\n $second\n $second\n $first\n] $text]
    set path [file join $scratch reversed.spice]
    write_text $path $text
    return $path
}

proc edited_case {name pattern replacement} {
    global case scratch
    set path [file join $scratch $name]
    write_text $path [regsub -line $pattern [read_text $case] $replacement]
    return $path
}

test header {the subcircuit takes the block's name and keeps its ports} -body {
    lassign [merge $case] status lines
    list $status [lindex $lines 0] [lindex $lines end]
} -result {0 {.subckt block A B G VDD VSS} {.ends block}}

test fingers {two fingers drawn either way round give one device of twice the width} -body {
    lassign [merge $case] status lines
    set values [transistor $lines G 0.15]
    list [dict get $values w] [dict get $values nf] [junction $values A] [junction $values B]
} -result {2 2 {1 6} {0.5 4}}

test fingers-other-order {the same sums when the reversed finger comes first} -body {
    lassign [merge [reversed_case]] status lines
    set values [transistor $lines G 0.15]
    list $status [dict get $values w] [dict get $values nf] [junction $values A] [junction $values B]
} -result {0 2 2 {1 6} {0.5 4}}

test lengths-apart {a device of another length on the same nets stays apart} -body {
    lassign [merge $case] status lines
    set values [transistor $lines G 0.3]
    list [dict get $values w] [dict get $values nf] [dict get $values model]
} -result {2 1 sky130_fd_pr__nfet_01v8}

test device-count {four transistors (the merged pair, the longer one, the PMOS and the off device), both shorted dummies left out} -body {
    lassign [merge $case] status lines
    llength [lsearch -all $lines {XM*}]
} -result 4

test off-device-kept {a dummy with its drain on a signal net is a real leakage path and stays} -body {
    lassign [merge $case] status lines
    set values [transistor $lines VSS 0.15]
    list [dict get $values drain] [dict get $values source] [dict get $values w]
} -result {A VSS 1}

test passives {MIM, resistor and capacitors pass, with Magic's trailing comment removed} -body {
    lassign [merge $case] status lines
    lsearch -all -inline -regexp $lines {^(X[0-9]|C)}
} -result {{X7 A B sky130_fd_pr__cap_mim_m3_1 l=6 w=6} {X8 A B VSS sky130_fd_pr__res_high_po_0p35 l=15.38} {C0 A VSS 1.5f} {C1 B VSS 0.2f}}

test short-line {a transistor line with a field missing fails} -body {
    lassign [merge [edited_case short.spice { w=1 l=0.15$} { w=1}]] status message
    list $status [string match "*fields*" $message]
} -result {1 1}

test garbled-value {an unreadable parameter fails} -body {
    lassign [merge [edited_case garbled.spice {ad=0.5 } {ad=0,5 }]] status message
    list $status [string match "*unreadable*" $message]
} -result {1 1}

test truncated {a netlist cut before .ends fails} -body {
    lassign [merge [edited_case truncated.spice {^\.ends$} {}]] status message
    list $status [string match "*no complete*" $message]
} -result {1 1}

test no-subckt {a netlist without its .subckt line fails} -body {
    lassign [merge [edited_case flat.spice {^\.subckt.*$} {}]] status message
    list $status [string match "*outside*" $message]
} -result {1 1}

test missing-file {a missing netlist fails} -body {
    lindex [merge [file join $scratch nothing.spice]] 0
} -result 1

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
