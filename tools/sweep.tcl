# Model SNDR and worst harmonic against input level, both modes, into sweep.csv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model decks.tcl]
enter_run

# The model's noise takes the sample's seed at every level
set seed [sample_seed]

# The model bench's tones and bands, at each level
set levels {-70 -65 -60 -55 -50 -45 -40 -35 -30 -25 -20 -15 -10 -5 -3 -1 0}

# A level whose model run or measurement fails gets a row with empty figures
# and the error as its note, and the bench fails after the last level.
proc last_line {path} {
    set handle [open $path]
    set lines [lsearch -all -inline -not [split [string trim [read $handle]] \n] {}]
    close $handle
    return [expr {[llength $lines] ? [lindex $lines end] : "failed with no message"}]
}

proc measure {speed mode level} {
    global binary python root cycles seed
    set tag [expr {$level < 0 ? "m[expr {-$level}]" : $level}]
    set suffix [string trimleft "[dict get $mode suffix]_$tag" _]
    set record record_${speed}_$tag.txt

    if {[catch {exec $binary +params=params_$speed.txt +cycles=$cycles +amplitude_dbfs=$level \
            +signal_bin=[dict get $mode bin] +noise=1 +seed=$seed +out=$record 2> $record.err}]} {
        return [list {} {} [last_line $record.err]]
    }
    if {[catch {exec $python [file join $root model spectrum.py] $record --cycles $cycles \
            --rate [dict get $mode rate] --bin [dict get $mode bin] --band {*}[dict get $mode band] \
            --suffix $suffix 2> $record.err} output]} {
        return [list {} {} [last_line $record.err]]
    }

    set sndr {}
    set worst {}
    foreach line [split $output \n] {
        regexp "^sndr_${suffix}_db = (\\S+)$" $line -> sndr
        regexp "^worst_harmonic_${suffix}_dbc = (\\S+)$" $line -> worst
    }
    if {![string is double -strict $sndr] || ![string is double -strict $worst]} {
        return [list {} {} "spectrum: unreadable output: [string map {\n { / }} $output]"]
    }
    file delete $record $record.err
    puts $output
    return [list $sndr $worst {}]
}

set csv [open sweep.csv w]
puts $csv "mode,level_dbfs,sndr_db,worst_harmonic_dbc,note"
set failures 0

dict for {speed mode} $modes {
    run tclsh [file join $root model params.tcl] --speed $speed --out params_$speed.txt
    foreach level $levels {
        lassign [measure $speed $mode $level] sndr worst note
        if {$note ne ""} {
            incr failures
            puts stderr "sweep: $speed at $level dBFS: $note"
        }
        puts $csv [join [list $speed $level $sndr $worst [string map {, ; \" '} $note]] ,]
        flush $csv
    }
}
close $csv

if {$failures} { fail "$failures of [expr {2 * [llength $levels]}] levels were not measured (see sweep.csv)" }
