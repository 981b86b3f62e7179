# Largest cycle-by-cycle difference of two predictor code records

proc fail {message} {
    puts stderr "code_diff: $message"
    exit 1
}

proc usage {} {
    fail "usage: tclsh measure/code_diff.tcl \[--first CYCLE\] \[--cycles COUNT\] RECORD RECORD"
}

# Lines are 'cycle code ...' with integer fields, the code signed (-31 to +31)
# and cycles counting up by one. Every line has as many fields as the first,
# so a line cut short is caught.
proc read_codes {path} {
    if {[catch {open $path r} handle]} {
        fail "can't read $path: $handle"
    }
    set codes {}
    set width ""
    set line_number 0
    while {[gets $handle line] >= 0} {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        if {$width eq ""} {
            set width [llength $fields]
            if {$width < 2} {
                fail "$path: line $line_number has no code after its cycle"
            }
        }
        if {[llength $fields] != $width} {
            fail "$path: line $line_number has [llength $fields] fields, not $width"
        }
        foreach field $fields {
            if {![regexp {^[-+]?[0-9]+$} $field]} {
                fail "$path: line $line_number holds '$field', which is not an integer"
            }
        }
        lassign $fields cycle code
        set cycle [scan $cycle %d]
        set code [scan $code %d]
        if {$code < -31 || $code > 31} {
            fail "$path: line $line_number has code $code, outside -31 to +31"
        }
        if {[llength $codes] && $cycle != [lindex $codes end 0] + 1} {
            fail "$path: line $line_number is cycle $cycle after cycle [lindex $codes end 0]"
        }
        lappend codes [list $cycle $code]
    }
    close $handle
    if {![llength $codes]} {
        fail "$path is empty"
    }
    return $codes
}

# Options
set first 0
set expected ""
set paths {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    switch -glob -- $argument {
        --first - --cycles {
            set value [lindex $argv [incr index]]
            if {![regexp {^[0-9]+$} $value]} usage
            if {$argument eq "--first"} {
                set first [scan $value %d]
            } else {
                set expected [scan $value %d]
            }
        }
        -* usage
        default {lappend paths $argument}
    }
}
if {[llength $paths] != 2} usage
lassign $paths path_a path_b

set codes_a [read_codes $path_a]
set codes_b [read_codes $path_b]

# Alignment
foreach path $paths codes [list $codes_a $codes_b] {
    if {$expected ne "" && [llength $codes] != $expected} {
        fail "$path holds [llength $codes] cycles, not $expected"
    }
}
if {[llength $codes_a] != [llength $codes_b]} {
    fail "$path_a holds [llength $codes_a] cycles and $path_b [llength $codes_b]"
}
if {[lindex $codes_a 0 0] != [lindex $codes_b 0 0]} {
    fail "$path_a starts at cycle [lindex $codes_a 0 0] and $path_b at cycle [lindex $codes_b 0 0]"
}
if {$first < [lindex $codes_a 0 0] || $first > [lindex $codes_a end 0]} {
    fail "cycle $first is outside the records (cycles [lindex $codes_a 0 0] to [lindex $codes_a end 0])"
}

# Largest difference, the earliest cycle on a tie
set worst -1
set worst_cycle ""
set compared 0
foreach pair_a $codes_a pair_b $codes_b {
    lassign $pair_a cycle code_a
    set code_b [lindex $pair_b 1]
    if {$cycle < $first} continue
    set difference [expr {abs($code_a - $code_b)}]
    if {$difference > $worst} {
        set worst $difference
        set worst_cycle $cycle
    }
    incr compared
}

puts "max_code_diff_lsb = $worst"
puts "worst_cycle = $worst_cycle"
puts "compared_cycles = $compared"
