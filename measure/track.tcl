# Whole-converter bench: one transistor run, its track error, the model's codes on the same input and the state residual

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure record.tcl]
source [file join $root measure least_squares.tcl]
source [file join $root measure spiceinit.tcl]

# Record
# Cycle k runs from k*T, with phi1 (CLK high) from k*T + T/4 to k*T + 3T/4,
# wideband at 2 MHz. RST_N is released in phi1 of cycle 20.
set period 500e-9
set reset_cycles 20

# The agreement row compares 200 cycles or more after the release, and the
# code of cycle 220 is read at 220.8 T, so the transient runs 221 cycles.
# That also holds both track windows and the residual up to cycle 219, whose
# LATCH edge comes at about 220.25 T.
set record_cycles 221

# PRED, DOUT and OVL are read early in phi2, after the counter steps in phi1
set read_phase 0.8

# DC hold from cycle 58, after acquisition (by cycle 51) and the 4-cycle
# mean's history, to cycle 76 where the input leaves it; then the ramp
set track_windows {58:76 114:214}

# The model's input line for cycle k is VIN at (k + 1) T. The harness puts A's
# sample a quarter cycle before it and B's a quarter cycle after it.
set input_phase 1.0

# A's plates are sampled at the end of phi1 and B's at the end of phi2
set sample_a_phase 0.75
set sample_b_phase 1.25

# The charge on the sampling capacitors lags VIN at the source by the RC of
# the 1 kOhm source, the gates and the array, and the model has no such lag.
# A lag is a delay of the input, not an error of the transfer, so it is
# fitted together with a cubic of VIN: the residual's change for a lag of
# lag_probe gives each cycle's sensitivity to the lag. The fitted lag must
# lie within lag_range.
set lag_probe 10e-9
set lag_range {-50e-9 100e-9}
set lag_fits 3

# The residual leaves out states beyond this fraction of the OTA's clip
# levels, where the gain has fallen well below the model's ota_gain.
set clip_fraction 0.5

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

proc tail {path lines} {
    if {[catch {read_text $path} text]} {
        return ""
    }
    return [join [lrange [split [string trimright $text] "\n"] end-[expr {$lines - 1}] end] "\n"]
}

# Figures of a measurement script, renamed where two scripts use one name
proc run_measurement {label renames args} {
    global root
    set script [file join $root measure [lindex $args 0]]
    if {[catch {exec tclsh $script {*}[lrange $args 1 end]} output]} {
        error "$label failed: $output"
    }
    set lines {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (.*)$} $line -> name value] && [dict exists $renames $name]} {
            set line "[dict get $renames $name] = $value"
        }
        lappend lines $line
    }
    puts [join $lines "\n"]
}

# Transistor run
proc write_deck {folder cycles options} {
    global root period env
    file mkdir $folder

    # signoff's own ngspice settings, one thread a run
    write_spiceinit $folder

    # A command bench gets no $ROOT, so the co-simulation include is copied with the path filled in.
    set cosim [string map [list {$ROOT} $root] \
        [read_text [file join $root benches include predictor_cosim.spice]]]
    write_text [file join $folder predictor_cosim.spice] $cosim

    set body [split [read_text [file join $root benches track.sp]] "\n"]
    set deck [list [lindex $body 0]]
    foreach include [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
            [file join $root spice integrator.spice] \
            [file join $root spice frontend.spice] \
            [file join $root spice rodvoiceadc_analog.spice] \
            [file join $folder predictor_cosim.spice]] {
        lappend deck ".include $include"
    }
    lappend deck [format ".param tclk=%g record_cycles=%d" $period $cycles]
    lappend deck {*}[lrange $body 1 end]
    if {$options ne ""} {
        lappend deck ".option $options"
    }
    write_text [file join $folder track.sp] [join $deck "\n"]
}

# CPU time of ngspice and the co-simulated logic, from the shell's times
proc run_deck {folder cycles} {
    set log [file join $folder track.log]
    set status [catch {exec sh -c {cd "$1" && ngspice -b track.sp > track.log 2>&1; status=$?; times > cpu.txt; exit $status} \
        sh $folder} message]
    if {$status} {
        error "ngspice failed on the transistor run ($message):\n[tail $log 20]"
    }
    set errors [regexp -all -inline -line {^.*(?:[Ee]rror|[Tt]imestep too small|aborted|[Cc]an't find|[Uu]nknown subckt).*$} [read_text $log]]
    if {[llength $errors]} {
        error "the transistor run reported: [lindex $errors 0] (see $log)"
    }
    if {![regexp {\n(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s} [read_text [file join $folder cpu.txt]] -> \
            user_minutes user_seconds system_minutes system_seconds]} {
        error "no CPU time for the transistor run in [file join $folder cpu.txt]"
    }
    set seconds [expr {60 * $user_minutes + $user_seconds + 60 * $system_minutes + $system_seconds}]
    puts [format "track: the transistor run of %d cycles took %.0f s of CPU, %.2f s a cycle" \
        $cycles $seconds [expr {$seconds / $cycles}]]
}

proc read_record {folder} {
    return [record::read [file join $folder track.dat] {time v(vin) v(vrefp) v(vrefn)
        v(pred5) v(pred4) v(pred3) v(pred2) v(pred1) v(pred0) v(dout) v(ovl)
        v(xadc.outp) v(xadc.outn) v(xadc.latch)}]
}

proc input_lsb {record time} {
    set vrefp [record::sample $record v(vrefp) $time]
    set vrefn [record::sample $record v(vrefn) $time]
    if {$vrefp <= $vrefn} {
        error "VREFP ($vrefp V) is not above VREFN ($vrefn V) at $time s"
    }
    set vin [record::sample $record v(vin) $time]
    return [expr {($vin - ($vrefp + $vrefn) / 2.0) / (($vrefp - $vrefn) / 64.0)}]
}

# Signed code, DOUT and OVL of each cycle, as 'cycle code dout ovl'
proc transistor_codes {record cycles vdd} {
    global period read_phase
    set codes {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set time [expr {($cycle + $read_phase) * $period}]
        lappend codes [list $cycle [record::pred_code $record $time $cycle $vdd] \
            [record::logic_level $record v(dout) DOUT $time $cycle $vdd] \
            [record::logic_level $record v(ovl) OVL $time $cycle $vdd]]
    }
    return $codes
}

proc write_lines {path rows} {
    write_text $path [join [lmap row $rows {join $row " "}] "\n"]\n
}

# Model
proc model_files {} {
    global root
    return [list [file join $root model params.tcl] [file join $root build model rodvoiceadc_model]]
}

proc run_params {folder} {
    set params_script [lindex [model_files] 0]
    set log [file join $folder params.log]
    if {[catch {exec sh -c {cd "$1" && exec tclsh "$2" --speed wide --out params.txt} sh \
            $folder $params_script >& $log} message]} {
        error "the model's parameter runs failed ($message):\n[tail $log 20]"
    }
    set params [file join $folder params.txt]
    if {![file exists $params] || [file size $params] == 0} {
        error "the model's parameter runs wrote no $params"
    }
    set values [dict create]
    foreach line [split [read_text $params] "\n"] {
        if {[llength $line] == 2} {
            dict set values {*}$line
        }
    }
    return $values
}

proc run_model {arguments output} {
    set binary [lindex [model_files] 1]
    file delete $output
    if {[catch {exec $binary {*}$arguments +out=$output} message]} {
        error "the model failed ($message)"
    }
    if {![file exists $output]} {
        error "the model wrote no $output"
    }
    return [split [string trim [read_text $output]] "\n"]
}

# The model on the record's own VIN, from reset, with its noise off
proc model_codes {folder record cycles} {
    global period input_phase reset_cycles
    set rows {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set time [expr {($cycle + $input_phase) * $period}]
        lappend rows [list [expr {$cycle >= $reset_cycles}] [format %.6f [input_lsb $record $time]]]
    }
    set input [file join $folder model_input.txt]
    write_lines $input $rows
    set output [file join $folder model_codes.txt]
    run_model [list +params=[file join $folder params.txt] +input=$input +noise=0 +seed=1] $output
    return $output
}

# State residual
# The state OUTN - OUTP is read where LATCH rises at the end of each phi2.
# The model replays each cycle from the transistors' state at the previous
# LATCH edge, with the code and DOUT that the transistors applied, so no
# error carries from one cycle to the next.
proc latch_states {record first last vdd} {
    global period
    set crossings [record::rising_crossings $record v(xadc.latch) [expr {$vdd / 2.0}]]
    set states [dict create]
    for {set cycle $first} {$cycle <= $last} {incr cycle} {
        set start [expr {($cycle + 1) * $period}]
        set found {}
        foreach time $crossings {
            if {$time >= $start && $time < $start + $period / 2.0} {
                lappend found $time
            }
        }
        if {[llength $found] != 1} {
            error "LATCH rises [llength $found] times at the end of phi2 of cycle $cycle, not once"
        }
        set time [lindex $found 0]
        dict set states $cycle [expr {[record::sample $record v(xadc.outn) $time]
            - [record::sample $record v(xadc.outp) $time]}]
    }
    return $states
}

# One replay of the used cycles with the input read a given lag earlier
proc replay_residuals {folder record used volts_per_lsb lag} {
    global period sample_a_phase sample_b_phase
    set replay {}
    foreach row $used {
        lassign $row cycle code dout before
        set x_a [input_lsb $record [expr {($cycle + $sample_a_phase) * $period - $lag}]]
        set x_b [input_lsb $record [expr {($cycle + $sample_b_phase) * $period - $lag}]]
        lappend replay [list [format %.6f $x_a] [format %.6f $x_b] $code $dout [format %.9e $before]]
    }
    set replay_path [file join $folder replay.txt]
    write_lines $replay_path $replay
    set predicted [run_model [list +params=[file join $folder params.txt] +replay=$replay_path] \
        [file join $folder replay_out.txt]]
    if {[llength $predicted] != [llength $replay]} {
        error "the model replayed [llength $predicted] of [llength $replay] cycles"
    }

    set rows {}
    set squares 0.0
    foreach row $used line $replay model_state $predicted {
        lassign $row cycle - - - after
        lassign $line x_a x_b
        set residual [expr {($after - $model_state) / $volts_per_lsb}]
        set squares [expr {$squares + $residual * $residual}]
        lappend rows [list $cycle [format %.6f [expr {($x_a + $x_b) / 2.0}]] [format %.7f $residual]]
    }
    return [list [expr {sqrt($squares / [llength $rows])}] $rows]
}

# The residual at a trial lag, fitted as a cubic of VIN plus the lag's own
# term, moves the trial to the lag that cancels that term. VIN itself moves
# with the trial lag, so the fit is repeated lag_fits times.
proc fit_lag {folder record used volts_per_lsb} {
    global lag_probe lag_range lag_fits
    set lag 0.0
    for {set fit 0} {$fit < $lag_fits} {incr fit} {
        set still [lindex [replay_residuals $folder $record $used $volts_per_lsb $lag] 1]
        set probed [lindex [replay_residuals $folder $record $used $volts_per_lsb \
            [expr {$lag + $lag_probe}]] 1]
        set rows {}
        foreach row $still other $probed {
            lassign $row -> x residual
            set u [expr {$x / 32.0}]
            set sensitivity [expr {[lindex $other 2] - $residual}]
            lappend rows [list 1.0 $u [expr {$u * $u}] [expr {$u * $u * $u}] $sensitivity $residual]
        }
        if {[catch {least_squares $rows} solution]} {
            error "the record's input does not separate a lag from a cubic of VIN"
        }
        set lag [expr {$lag - [lindex $solution 4] * $lag_probe}]
        lassign $lag_range lowest highest
        if {$lag < $lowest || $lag > $highest} {
            error [format "the fitted input lag of %.1f ns is outside %.0f to %.0f ns" \
                [expr {$lag * 1e9}] [expr {$lowest * 1e9}] [expr {$highest * 1e9}]]
        }
    }
    return $lag
}

proc state_residual {folder record codes params cycles vdd {lag fit}} {
    global reset_cycles clip_fraction

    # The last LATCH edge inside the record ends phi2 of the second-last cycle
    set last [expr {$cycles - 2}]
    set states [latch_states $record $reset_cycles $last $vdd]

    set clip_high [expr {$clip_fraction * [dict get $params ota_clip_high_v]}]
    set clip_low [expr {$clip_fraction * [dict get $params ota_clip_low_v]}]
    set skipped [dict create reset 0 overload 0 clip 0]
    set used {}
    for {set cycle $reset_cycles} {$cycle <= $last} {incr cycle} {
        lassign [lindex $codes $cycle] -> code dout ovl
        if {$cycle == $reset_cycles} {
            dict incr skipped reset
            continue
        }
        if {$ovl} {
            dict incr skipped overload
            continue
        }
        set before [dict get $states [expr {$cycle - 1}]]
        set after [dict get $states $cycle]
        if {min($before, $after) < $clip_low || max($before, $after) > $clip_high} {
            dict incr skipped clip
            continue
        }
        lappend used [list $cycle $code $dout $before $after]
    }
    if {![llength $used]} {
        error "no cycle of the record can be replayed"
    }

    # One LSB of input in state volts, from the model's own charge equation
    set unit_path [file join $folder replay_unit.txt]
    write_lines $unit_path {{1 1 0 0 0} {-1 -1 0 0 0}}
    lassign [run_model [list +params=[file join $folder params.txt] +replay=$unit_path] \
        [file join $folder replay_unit_out.txt]] plus minus
    set volts_per_lsb [expr {($plus - $minus) / 2.0}]
    if {$volts_per_lsb <= 0} {
        error "one LSB of input moves the model's state by $volts_per_lsb V"
    }

    # Input lag, from one probe replay
    if {$lag eq "fit"} {
        set lag [fit_lag $folder $record $used $volts_per_lsb]
    }
    lassign [replay_residuals $folder $record $used $volts_per_lsb $lag] rms rows
    set path [file join $folder residual.txt]
    write_lines $path $rows

    puts [format "state_volts_per_lsb = %.6f" $volts_per_lsb]
    puts [format "residual_input_lag_ns = %.1f" [expr {abs($lag) < 0.05e-9 ? 0.0 : $lag * 1e9}]]
    puts "residual_skipped_reset = [dict get $skipped reset]"
    puts "residual_skipped_overload = [dict get $skipped overload]"
    puts "residual_skipped_clip = [dict get $skipped clip]"
    return $path
}

proc usage {} {
    error "usage: tclsh measure/track.tcl \[--cycles COUNT\] \[--measure-only\] \[--option SPICE_OPTIONS\]"
}

proc main {arguments} {
    global env root record_cycles reset_cycles period read_phase track_windows
    set cycles $record_cycles
    set simulate 1
    set options ""
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        switch -- [lindex $arguments $index] {
            --cycles {
                set cycles [lindex $arguments [incr index]]
                if {![string is integer -strict $cycles] || $cycles <= $reset_cycles + 1} usage
            }
            --measure-only {set simulate 0}
            --option {set options [lindex $arguments [incr index]]}
            default usage
        }
    }
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$name is not set, so this is not a signoff command bench run"
        }
    }
    foreach path [model_files] {
        if {![file exists $path]} {
            error "$path is missing (make model builds the model)"
        }
    }
    set folder $env(SIGNOFF_DIR)
    set vdd $env(SIGNOFF_VDD)

    if {$simulate} {
        write_deck $folder $cycles $options
        run_deck $folder $cycles
    }
    set record [read_record $folder]

    # Every measurement runs, and any failure fails the bench
    set failures {}

    set arguments [list --data [file join $folder track.dat] --period $period \
        --phase [expr {$read_phase * $period}] --vdd $vdd]
    foreach window $track_windows {
        lappend arguments --window $window
    }
    if {[catch {run_measurement "the track error" {worst_cycle track_worst_cycle} \
            track_error.tcl {*}$arguments} message]} {
        lappend failures $message
    }

    if {[catch {
        set params [run_params $folder]
        set codes [transistor_codes $record $cycles $vdd]
        set transistor_path [file join $folder transistor_codes.txt]
        write_lines $transistor_path $codes
        set model_path [model_codes $folder $record $cycles]
        run_measurement "the code comparison" {worst_cycle code_diff_worst_cycle compared_cycles code_diff_cycles} \
            code_diff.tcl --first $reset_cycles --cycles $cycles $transistor_path $model_path
    } message]} {
        lappend failures $message
    }

    if {[info exists codes] && [info exists params]} {
        if {[catch {
            set path [state_residual $folder $record $codes $params $cycles $vdd]
            run_measurement "the residual fit" {} residual.tcl $path
        } message]} {
            lappend failures $message
        }
    }

    if {[llength $failures]} {
        error [join $failures "\n"]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "track: $message"
        exit 1
    }
}
