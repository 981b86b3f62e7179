# Model agreement: the whole converter on transistors against the model on one sine record

set project_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $project_root tools record.tcl]

# Record
# Cycle k runs from k*T, with phi1 (CLK high) from k*T + T/4 to k*T + 3T/4.
# RST_N is released in the middle of phi1 of cycle 20, and the sine starts
# there, rising from mid-scale.
set period 1e-6
set reset_cycles 20
set record_cycles 200
set amplitude_lsb [expr {32.0 * pow(10.0, -3.0 / 20.0)}]
set signal_hz 1000.0

# PRED and DOUT are read after the counter update early in phi1
set read_phase 0.8

# The model's input for cycle k is VIN in the middle of phi2, at k*T + T
set input_phase 1.0

# VIN read back from the transistor record may differ from the model's input by this
set input_tolerance_lsb 0.01

proc release_time {} {
    global reset_cycles period
    return [expr {($reset_cycles + 0.5) * $period}]
}

# Input in LSB from mid-scale, and RST_N, at cycle k
proc input_lsb {cycle {start_phase 0.0}} {
    global period input_phase amplitude_lsb signal_hz
    set time [expr {($cycle + $input_phase) * $period - [release_time]}]
    if {$time < 0} {
        return 0.0
    }
    return [expr {$amplitude_lsb * sin(2.0 * acos(-1.0) * $signal_hz * $time + $start_phase)}]
}

proc reset_level {cycle} {
    global period input_phase
    return [expr {($cycle + $input_phase) * $period >= [release_time]}]
}

proc write_model_input {path cycles {start_phase 0.0}} {
    set handle [open $path w]
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        puts $handle [format "%d %.6f" [reset_level $cycle] [input_lsb $cycle $start_phase]]
    }
    close $handle
}

# Signed code and DOUT of each cycle, PRED[5] = 1 being negative
proc transistor_codes {record cycles vdd} {
    global period read_phase
    set codes {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set time [expr {($cycle + $read_phase) * $period}]
        set code [record::pred_code $record $time $cycle $vdd]
        set dout [record::logic_level $record v(dout) DOUT $time $cycle $vdd]
        lappend codes [list $cycle $code $dout]
    }
    return $codes
}

# The deck's VIN must be the model's input, so that both see one sine
proc check_input {record cycles vrefp vrefn} {
    global period input_phase input_tolerance_lsb
    set lsb [expr {($vrefp - $vrefn) / 64.0}]
    set middle [expr {($vrefp + $vrefn) / 2.0}]
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set time [expr {($cycle + $input_phase) * $period}]
        set recorded [expr {([record::sample $record v(vin) $time] - $middle) / $lsb}]
        set expected [input_lsb $cycle]
        if {abs($recorded - $expected) > $input_tolerance_lsb} {
            error [format "VIN of the deck is %.4f LSB at cycle %d where the model takes %.4f LSB" \
                $recorded $cycle $expected]
        }
    }
}

proc write_codes {path codes} {
    set handle [open $path w]
    foreach line $codes {
        puts $handle [join $line " "]
    }
    close $handle
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc tail {path lines} {
    if {[catch {read_file $path} text]} {
        return ""
    }
    return [join [lrange [split [string trimright $text] "\n"] end-[expr {$lines - 1}] end] "\n"]
}

# Transistor run
proc run_transistors {folder cycles} {
    global project_root period reset_cycles amplitude_lsb signal_hz env
    file mkdir $folder

    # signoff's own ngspice settings, one thread a run
    write_file [file join $folder .spiceinit] [join {
        "set num_threads=1"
        "set ng_nomodcheck"
        "set norefvalue"
        "set numdgt=10"
        "set ngbehavior=hsa"
    } "\n"]\n

    # A command bench gets no $ROOT, so the co-simulation include is copied with the path filled in.
    set cosim [string map [list {$ROOT} $project_root] \
        [read_file [file join $project_root benches include predictor_cosim.spice]]]
    write_file [file join $folder predictor_cosim.spice] $cosim

    set body [split [read_file [file join $project_root benches agreement.sp]] "\n"]
    set deck [list [lindex $body 0]]
    foreach include [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
            [file join $project_root spice integrator.spice] \
            [file join $project_root spice frontend.spice] \
            [file join $project_root spice rodvoiceadc_analog.spice] \
            [file join $folder predictor_cosim.spice]] {
        lappend deck ".include $include"
    }
    lappend deck [format ".param tclk=%g reset_cycles=%d record_cycles=%d amplitude_lsb=%.9g signal_hz=%g" \
        $period $reset_cycles [expr {$cycles - $reset_cycles}] $amplitude_lsb $signal_hz]
    lappend deck {*}[lrange $body 1 end]
    write_file [file join $folder agreement.sp] [join $deck "\n"]

    set log [file join $folder ngspice.log]
    set start [clock milliseconds]
    set status [catch {exec sh -c {cd "$1" && exec ngspice -b agreement.sp} sh $folder >& $log} message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$status} {
        error "ngspice failed on the transistor run ($message):\n[tail $log 20]"
    }
    set errors [regexp -all -inline -line {^.*(?:[Ee]rror|[Tt]imestep too small|aborted|[Cc]an't find|[Uu]nknown subckt).*$} [read_file $log]]
    if {[llength $errors]} {
        error "the transistor run reported: [lindex $errors 0] (see $log)"
    }
    puts [format "agreement: transistor run of %d cycles took %.0f s, %.2f s a cycle" \
        $cycles $seconds [expr {$seconds / $cycles}]]

    set record [record::read [file join $folder agreement.dat] \
        {time v(vin) v(pred5) v(pred4) v(pred3) v(pred2) v(pred1) v(pred0) v(dout)}]
    check_input $record $cycles $env(SIGNOFF_VREFP) $env(SIGNOFF_VREFN)
    set path [file join $folder codes.txt]
    write_codes $path [transistor_codes $record $cycles $env(SIGNOFF_VDD)]
    return $path
}

# Model run
proc model_files {} {
    global project_root
    return [list [file join $project_root model params.tcl] [file join $project_root build model rodvoiceadc_model]]
}

proc run_model {folder cycles} {
    lassign [model_files] params_script binary
    file mkdir $folder
    set params [file join $folder params.txt]
    set log [file join $folder params.log]
    if {[catch {exec sh -c {cd "$1" && exec tclsh "$2" --speed narrow --out params.txt} sh \
            $folder $params_script >& $log} message]} {
        error "the model's parameter runs failed ($message):\n[tail $log 20]"
    }
    if {![file exists $params] || [file size $params] == 0} {
        error "the model's parameter runs wrote no $params"
    }

    set input [file join $folder model_input.txt]
    set output [file join $folder model_output.txt]
    write_model_input $input $cycles
    file delete $output
    set log [file join $folder model.log]
    if {[catch {exec $binary +params=$params +input=$input +out=$output +noise=0 +seed=1 >& $log} message]} {
        error "the model failed ($message):\n[tail $log 20]"
    }
    if {![file exists $output]} {
        error "the model wrote no $output"
    }
    return $output
}

proc usage {} {
    error "usage: tclsh tools/agreement.tcl \[--cycles CYCLES_AFTER_RELEASE\] \[--only transistors|model\]"
}

proc main {arguments} {
    global env project_root reset_cycles record_cycles
    set after_release $record_cycles
    set only ""
    if {[llength $arguments] % 2} usage
    foreach {key value} $arguments {
        switch -- $key {
            --cycles {
                if {![string is integer -strict $value] || $value < 1} usage
                set after_release $value
            }
            --only {
                if {$value ni {transistors model}} usage
                set only $value
            }
            default usage
        }
    }
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VREFP SIGNOFF_VREFN} {
        if {![info exists env($name)]} {
            error "$name is not set, so this is not a signoff command bench run"
        }
    }
    set cycles [expr {$reset_cycles + $after_release}]
    set folder $env(SIGNOFF_DIR)

    if {$only ne "transistors"} {
        foreach path [model_files] {
            if {![file exists $path]} {
                error "$path is missing (make model builds the model)"
            }
        }
        set model_codes [run_model $folder $cycles]
    }
    if {$only ne "model"} {
        set transistor_codes [run_transistors [file join $folder transistors] $cycles]
    }
    if {$only ne ""} {
        return
    }

    set status [catch {exec tclsh [file join $project_root tools code_diff.tcl] \
        --first $reset_cycles --cycles $cycles $transistor_codes $model_codes} output]
    puts $output
    if {$status} {
        error "the comparison failed"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "agreement: $message"
        exit 1
    }
}
