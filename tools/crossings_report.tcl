#!/usr/bin/env tclsh
# Writes doc/crossings.md from the runs of make crossings

package require Tcl 8.6
package require cmdline
package require csv

set options {
    {runs.arg build/crossings "folder of the crossing runs"}
    {out.arg doc/crossings.md "report to write"}
    {crossings.arg "" "crossing names, in order"}
    {benches.arg "" "bench names, in order"}
    {skipped.arg "" "benches left out, with the reason"}
    {seconds.arg "" "wall time of the runs"}
    {jobs.arg "" "runs at a time"}
}
set usage "tclsh tools/crossings_report.tcl --crossings NAMES --benches NAMES \[options\]"
if {[catch {array set arg [cmdline::getoptions argv $options $usage]} message]} {
    puts stderr $message
    exit 2
}
if {$arg(crossings) eq "" || $arg(benches) eq ""} {
    puts stderr "crossings_report: --crossings and --benches are required"
    exit 2
}

proc fail {message} {
    puts stderr "crossings_report: $message"
    exit 1
}

proc read_text {path} {
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

# TOML reader for the configuration

# Only what the report needs: tables, arrays of tables, and keys whose values
# are strings, numbers or booleans. Arrays and inline tables are kept as text.
proc strip_comment {line} {
    set quoted 0
    for {set i 0} {$i < [string length $line]} {incr i} {
        set c [string index $line $i]
        if {$c eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$c eq "#" && !$quoted} {
            return [string range $line 0 [expr {$i - 1}]]
        }
    }
    return $line
}

proc bracket_depth {text} {
    set depth 0
    set quoted 0
    foreach c [split $text ""] {
        if {$c eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && ($c eq "\[" || $c eq "\{")} {
            incr depth
        } elseif {!$quoted && ($c eq "\]" || $c eq "\}")} {
            incr depth -1
        }
    }
    return $depth
}

proc toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"(.*)"$} $text -> inner]} {
        return [string map {\\\" \" \\\\ \\} $inner]
    }
    return $text
}

proc read_config {path {seen {}}} {
    if {$path in $seen} {
        fail "$path includes itself"
    }
    if {![file readable $path]} {
        fail "cannot read the configuration $path"
    }
    set config [dict create corner {} spec {} include {}]
    set table ""
    set entry {}
    set pending ""
    foreach line [split [read_text $path] "\n"] {
        set line [strip_comment $line]
        if {$pending ne ""} {
            append pending " " [string trim $line]
            if {[bracket_depth $pending] > 0} {
                continue
            }
            set line $pending
            set pending ""
        }
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[\s*([\w.]+)\s*\]\]$} $line -> name]} {
            if {$table ne ""} {
                dict lappend config $table $entry
            }
            set table $name
            set entry {}
            continue
        }
        if {[regexp {^\[\s*([\w.]+)\s*\]$} $line -> name]} {
            if {$table ne ""} {
                dict lappend config $table $entry
            }
            set table ""
            set entry {}
            continue
        }
        if {![regexp {^([\w.-]+)\s*=\s*(.*)$} $line -> key value]} {
            fail "$path: cannot read the line '$line'"
        }
        if {[bracket_depth $value] > 0} {
            set pending $line
            continue
        }
        if {$table eq ""} {
            if {$key eq "include"} {
                dict set config include [regexp -all -inline {"[^"]*"} $value]
            }
        } else {
            dict set entry $key [toml_value $value]
        }
    }
    if {$table ne ""} {
        dict lappend config $table $entry
    }

    foreach include [dict get $config include] {
        set included [read_config [string trim $include "\""] [concat $seen [list $path]]]
        foreach part {corner spec} {
            dict set config $part [concat [dict get $included $part] [dict get $config $part]]
        }
    }
    return $config
}

# Run results

# The command that make wrote beside each run: signoff sim CONFIG BENCH --corner C [--at X=V]...
proc read_command {path} {
    if {![file readable $path]} {
        fail "no command file $path"
    }
    set words [string trim [read_text $path]]
    if {[lrange $words 0 1] ne {signoff sim}} {
        fail "$path: not a signoff sim command"
    }
    set run [dict create command $words config [lindex $words 2] bench [lindex $words 3] corner "" at {} samples ""]
    for {set i 4} {$i < [llength $words]} {incr i} {
        switch -- [lindex $words $i] {
            --corner {dict set run corner [lindex $words [incr i]]}
            --at {dict lappend run at [lindex $words [incr i]]}
            --samples {dict set run samples [lindex $words [incr i]]}
        }
    }
    return $run
}

proc read_values {path} {
    set values {}
    set stream [open $path r]
    set header [csv::split [gets $stream]]
    if {[lrange $header 0 2] ne {row where value}} {
        close $stream
        fail "$path: unexpected header '$header'"
    }
    while {[gets $stream line] >= 0} {
        if {[string trim $line] eq ""} {
            continue
        }
        lassign [csv::split $line] row where value unit netlist
        dict lappend values $row [list $value $where $netlist]
    }
    close $stream
    return $values
}

# signoff's own word on each row: "row NAME, STATUS: ..."
proc read_statuses {path} {
    set statuses {}
    if {![file readable $path]} {
        return $statuses
    }
    foreach line [split [read_text $path] "\n"] {
        if {[regexp {^row (\w+), ([^:]+): (.*)$} $line -> row status detail]} {
            dict set statuses $row [list $status $detail]
        }
    }
    return $statuses
}

# Figures that the deck echoes as "name = number", from every run of the bench
proc read_echoed {folder bench} {
    set figures {}
    foreach log [lsort [glob -nocomplain -directory [file join $folder spec $bench] */run.log]] {
        foreach line [split [read_text $log] "\n"] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                dict lappend figures $name $value
            }
        }
    }
    return $figures
}

proc number {text} {
    return [string is double -strict $text]
}

proc show {value} {
    if {![number $value]} {
        return $value
    }
    set text [format %.4g $value]
    regsub {e([+-])0*(\d)} $text {e\1\2} text
    return $text
}

proc limit_text {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]$unit"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]$unit"
    }
    return [join $parts ", "]
}

# A value that meets a lone max only by its sign counts as a miss, as in signoff.
proc within {row value} {
    if {[dict exists $row min] && $value < [dict get $row min]} {
        return 0
    }
    if {[dict exists $row max]} {
        if {$value > [dict get $row max]} {
            return 0
        }
        if {![dict exists $row min] && $value < 0 && [dict get $row max] >= 0} {
            return 0
        }
    }
    return 1
}

# The value farthest on the wrong side of the limit, or closest to it
proc worst {row values} {
    set best ""
    set best_margin ""
    foreach entry $values {
        set value [lindex $entry 0]
        set margins {}
        if {[dict exists $row min]} {
            lappend margins [expr {$value - [dict get $row min]}]
        }
        if {[dict exists $row max]} {
            lappend margins [expr {[dict get $row max] - $value}]
        }
        set margin [tcl::mathfunc::min {*}$margins]
        if {![within $row $value] && $margin > 0} {
            set margin [expr {-abs($value)}]
        }
        if {$best eq "" || $margin < $best_margin} {
            set best $entry
            set best_margin $margin
        }
    }
    return $best
}

# Collect

set crossings $arg(crossings)
set benches $arg(benches)
set configs {}
set setups {}
set sampled {}
set cells {}
set misses {}
set failures {}
set extras {}
set netlists {}
set row_order {}
set rows {}

foreach crossing $crossings {
    foreach bench $benches {
        set base [file join $arg(runs) $crossing]
        set run [read_command [file join $base $bench.cmd]]
        set config_path [dict get $run config]
        if {![dict exists $configs $config_path]} {
            dict set configs $config_path [read_config $config_path]
        }
        set config [dict get $configs $config_path]
        if {![dict exists $setups $crossing]} {
            dict set setups $crossing $run
        }
        if {[dict get $run samples] ne ""} {
            dict set sampled $bench [dict get $run samples]
        }

        set folder [file join $base $bench]
        set log [file join $base $bench.log]
        set statuses [read_statuses $log]
        set csv [file join $folder spec values.csv]
        set values [expr {[file readable $csv] ? [read_values $csv] : {}}]
        set judged {}

        foreach row [dict get $config spec] {
            if {![dict exists $row figure] || ![regexp {^(\w+)\.(\w+)$} [dict get $row figure] -> source figure]} {
                continue
            }
            if {$source ne $bench} {
                continue
            }
            set name [dict get $row name]
            lappend judged $figure
            if {$name ni $row_order} {
                lappend row_order $name
                dict set rows $name $row
            }

            set found [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
            set status [expr {[dict exists $statuses $name] ? [dict get $statuses $name] : {}}]
            if {![file readable $csv]} {
                set reason "signoff wrote no values.csv (see $log)"
            } elseif {$status eq ""} {
                set reason "signoff printed no verdict for the row (see $log)"
            } elseif {[string match "not measured*" [lindex $status 0]]} {
                set reason "[lindex $status 0]: [lindex $status 1]"
            } elseif {![llength $found]} {
                set reason "no value in $csv"
            } else {
                set reason ""
                foreach entry $found {
                    if {![number [lindex $entry 0]]} {
                        set reason "the value '[lindex $entry 0]' at [lindex $entry 1] is not a number"
                    }
                }
            }
            if {$reason ne ""} {
                dict set cells $name $crossing "no figure"
                lappend failures [list $crossing $bench $name $reason]
                continue
            }

            foreach entry $found {
                dict set netlists $name [lindex $entry 2] 1
            }
            set entry [worst $row $found]
            set value [lindex $entry 0]
            if {[within $row $value]} {
                dict set cells $name $crossing [show $value]
            } else {
                dict set cells $name $crossing "[show $value], missed"
                lappend misses [list $crossing $bench $name $value [lindex $entry 1]]
            }
        }

        foreach {figure numbers} [read_echoed $folder $bench] {
            if {$figure in $judged} {
                continue
            }
            set numeric [lmap value $numbers {expr {[number $value] ? $value : [continue]}}]
            if {[llength $numeric] != [llength $numbers]} {
                set text [join [lsort -unique $numbers] ", "]
            } elseif {[tcl::mathfunc::min {*}$numeric] == [tcl::mathfunc::max {*}$numeric]} {
                set text [show [lindex $numeric 0]]
            } else {
                set text "[show [tcl::mathfunc::min {*}$numeric]] to [show [tcl::mathfunc::max {*}$numeric]]"
            }
            dict set extras $bench $figure $crossing $text
        }
    }
}

# Write

proc setting {config run key} {
    foreach setting [dict get $run at] {
        lassign [split $setting =] name value
        if {$name eq $key} {
            return $value
        }
    }
    foreach corner [dict get $config corner] {
        if {[dict get $corner name] eq [dict get $run corner]} {
            return [expr {[dict exists $corner $key] ? [dict get $corner $key] : "typical"}]
        }
    }
    fail "the corner [dict get $run corner] is not in [dict get $run config]"
}

# A section of the report: its heading, then a table of the rows, or the
# sentence for none
proc table_section {title empty header rows} {
    upvar #0 lines lines
    lappend lines "" "## $title" ""
    if {![llength $rows]} {
        lappend lines $empty
        return
    }
    lappend lines "| [join $header { | }] |"
    lappend lines "|[string repeat ---| [llength $header]]"
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
}

set sampled_text ""
if {[dict size $sampled]} {
    set parts [lmap {bench count} $sampled {string cat "$count for $bench"}]
    set sampled_text " Mismatch rows take fewer samples here than in CI: [join $parts {, }]."
}

set skipped_text [expr {$arg(skipped) eq "" ? "" : " Left out: $arg(skipped)."}]

set lines {}
lappend lines "Generated file: tools/crossings_report.tcl writes it from the runs of `make crossings`. Do not edit it by hand."
lappend lines ""
lappend lines "# Corner crossings"
lappend lines ""
lappend lines "The sign-off corners move process, supply, temperature and passives together. The specification's ranges (1.62 to 1.98 V, -40 to 85 C) also allow the crossings below, so `make crossings` runs each block's short benches once at each of them, outside CI, and judges every row against its limit in the configuration.$sampled_text$skipped_text Each row's netlist is the one that signoff names in its values: schematic where every cell is a schematic, configured where a drawn cell runs as its extracted layout."
lappend lines ""
lappend lines "## Crossings"
lappend lines ""
lappend lines "| Crossing | Process | Supply (V) | Temperature (C) | Resistors | Capacitors | Command |"
lappend lines "|---|---|---|---|---|---|---|"
foreach crossing $crossings {
    set run [dict get $setups $crossing]
    set config [dict get $configs [dict get $run config]]
    set shown [list signoff sim [dict get $run config] BENCH --corner [dict get $run corner]]
    foreach setting [dict get $run at] {
        lappend shown --at $setting
    }
    lappend lines "| $crossing | [setting $config $run process] | [setting $config $run vdd] | [setting $config $run temp] | [setting $config $run res] | [setting $config $run cap] | `[join $shown]` |"
}

lappend lines ""
lappend lines "## Results"
lappend lines ""
lappend lines "Each cell holds the worst value of the row at that crossing."
lappend lines ""
lappend lines "| Row | Bench | Netlist | Limit | [join $crossings { | }] |"
lappend lines "|---|---|---|---[string repeat {|---} [llength $crossings]]|"
foreach name $row_order {
    set row [dict get $rows $name]
    set entries {}
    foreach crossing $crossings {
        lappend entries [expr {[dict exists $cells $name $crossing] ? [dict get $cells $name $crossing] : ""}]
    }
    set stretch [expr {[dict exists $row stretch] && [dict get $row stretch] eq "true" ? " (stretch)" : ""}]
    set netlist [expr {[dict exists $netlists $name] ? [join [lsort [dict keys [dict get $netlists $name]]] ", "] : ""}]
    lappend lines "| $name$stretch | [lindex [split [dict get $row figure] .] 0] | $netlist | [limit_text $row] | [join $entries { | }] |"
}

set miss_rows {}
foreach miss $misses {
    lassign $miss crossing bench name value where
    set row [dict get $rows $name]
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    lappend miss_rows [list $crossing $name "[show $value]$unit" [limit_text $row] $where]
}
table_section Misses "Every row met its limit at every crossing." {Crossing Row Value Limit Where} $miss_rows

set failure_rows {}
foreach failure $failures {
    lassign $failure crossing bench name reason
    lappend failure_rows [list $crossing $bench $name [string map {| \\|} $reason]]
}
table_section "Runs without a figure" "Every run gave a figure for each of its rows." {Crossing Bench Row Cause} $failure_rows

lappend lines ""
lappend lines "## Figures without a row"
lappend lines ""
lappend lines "The benches print these beside their rows. They are not judged here."
lappend lines ""
lappend lines "| Bench | Figure | [join $crossings { | }] |"
lappend lines "|---|---[string repeat {|---} [llength $crossings]]|"
foreach bench $benches {
    if {![dict exists $extras $bench]} {
        continue
    }
    foreach figure [dict keys [dict get $extras $bench]] {
        set entries {}
        foreach crossing $crossings {
            lappend entries [expr {[dict exists $extras $bench $figure $crossing] ? [dict get $extras $bench $figure $crossing] : ""}]
        }
        lappend lines "| $bench | $figure | [join $entries { | }] |"
    }
}

if {$arg(seconds) ne ""} {
    set runs [expr {[llength $crossings]*[llength $benches]}]
    lappend lines ""
    lappend lines "## Run time"
    lappend lines ""
    lappend lines "The $runs runs took [format %.0f [expr {$arg(seconds)/60.0}]] minutes of wall time, $arg(jobs) at a time, with one ngspice thread each."
}

set stream [open $arg(out) w]
puts $stream [join $lines "\n"]
close $stream

set summary "[llength $misses] misses, [llength $failures] rows without a figure"
puts "crossings_report: wrote $arg(out) ($summary)"
if {[llength $failures]} {
    foreach failure $failures {
        lassign $failure crossing bench name reason
        puts stderr "crossings_report: $crossing $bench $name: $reason"
    }
    exit 1
}
