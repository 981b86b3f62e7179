# State residual against the input: mean, rms and a cubic least-squares fit

source [file join [file dirname [file normalize [info script]]] least_squares.tcl]

proc fail {message} {
    puts stderr "residual: $message"
    exit 1
}

proc usage {} {
    fail "usage: tclsh measure/residual.tcl \[--min-cycles COUNT\] RECORD"
}

# A cubic has four coefficients, and each needs far more cycles than that to
# stand above the residual's own scatter.
set min_cycles 100

# Lines are 'cycle x residual', the input and the residual in LSB, with the
# cycles rising.
proc read_residuals {path} {
    if {[catch {open $path r} handle]} {
        fail "can't read $path: $handle"
    }
    set rows {}
    set line_number 0
    while {[gets $handle line] >= 0} {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        if {[llength $fields] != 3} {
            close $handle
            fail "$path: line $line_number has [llength $fields] fields, not 3"
        }
        lassign $fields cycle x residual
        if {![regexp {^[0-9]+$} $cycle]} {
            close $handle
            fail "$path: line $line_number holds cycle '$cycle', which is not a count"
        }
        foreach field [list $x $residual] {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
                close $handle
                fail "$path: line $line_number holds '$field', which is not a number"
            }
        }
        set cycle [scan $cycle %d]
        if {[llength $rows] && $cycle <= [lindex $rows end 0]} {
            close $handle
            fail "$path: line $line_number is cycle $cycle after cycle [lindex $rows end 0]"
        }
        lappend rows [list $cycle [expr {double($x)}] [expr {double($residual)}]]
    }
    close $handle
    return $rows
}

# Cubic least squares
# The input is scaled to a full scale of 1 first, so that the powers up to
# x^3 stay within a few decades of each other.
proc cubic_fit {rows} {
    set scale 32.0
    set terms {}
    foreach row $rows {
        lassign $row -> x residual
        set u [expr {$x / $scale}]
        lappend terms [list 1.0 $u [expr {$u * $u}] [expr {$u * $u * $u}] $residual]
    }
    if {[catch {least_squares $terms} solution]} {
        fail "the inputs of the usable cycles do not determine a cubic"
    }
    set coefficients {}
    foreach value $solution power {0 1 2 3} {
        lappend coefficients [expr {$value / pow($scale, $power)}]
    }
    return $coefficients
}

# Options
set path ""
for {set index 0} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    switch -glob -- $argument {
        --min-cycles {
            set value [lindex $argv [incr index]]
            if {![regexp {^[0-9]+$} $value] || $value < 4} usage
            set min_cycles [scan $value %d]
        }
        -* usage
        default {
            if {$path ne ""} usage
            set path $argument
        }
    }
}
if {$path eq ""} usage

set rows [read_residuals $path]
if {[llength $rows] < $min_cycles} {
    fail "$path holds [llength $rows] usable cycles, fewer than $min_cycles"
}

# Figures
set sum 0.0
set squares 0.0
foreach row $rows {
    set residual [lindex $row 2]
    set sum [expr {$sum + $residual}]
    set squares [expr {$squares + $residual * $residual}]
}
set count [llength $rows]
lassign [cubic_fit $rows] a b c d

puts [format "residual_mean_lsb = %.5f" [expr {$sum / $count}]]
puts [format "residual_rms_lsb = %.5f" [expr {sqrt($squares / $count)}]]
puts [format "residual_fit_a = %.4e" $a]
puts [format "residual_fit_b = %.4e" $b]
puts [format "residual_fit_c = %.4e" $c]
puts [format "residual_fit_d = %.4e" $d]
puts "residual_cycles = $count"

# Harmonics that the fitted curvature gives a -3 dBFS sine (x = A sin wt):
# c x^2 puts c A^2 / 2 on H2 and d x^3 puts d A^3 / 4 on H3.
set amplitude [expr {32.0 * pow(10.0, -3.0 / 20.0)}]
foreach {name term} [list h2 [expr {abs($c) * $amplitude * $amplitude / 2.0}] \
        h3 [expr {abs($d) * pow($amplitude, 3) / 4.0}]] {
    if {$term > 0.0} {
        puts [format "residual_%s_dbc = %.1f" $name [expr {20.0 * log10($term / $amplitude)}]]
    } else {
        puts "residual_${name}_dbc = -999.0"
    }
}
