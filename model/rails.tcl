# Rail bench: the model held at each rail for 1,000 cycles, then ramped back inside

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model decks.tcl]
source [file join $root measure rail_figures.tcl]
enter_run
set seed [sample_seed]

# Record in cycles: RST_N low for 20, then the rail. PRED needs about 32
# cycles to reach the clamp, so the mean is taken over the last 1,000 cycles
# of the hold. The ramp back to 16 LSB inside runs at 0.5 LSB a cycle, five
# times the track bench's slope, and the hold after it leaves room to settle.
set reset_cycles 20
set hold_cycles 1100
set judged_cycles 1000
set ramp_cycles 32
set after_cycles 64
set inside_lsb 16.0
set tolerance_lsb 1.5

proc write_input {path rail} {
    global reset_cycles hold_cycles ramp_cycles after_cycles inside_lsb
    set inputs {}
    set handle [open $path w]
    set total [expr {$reset_cycles + $hold_cycles + $ramp_cycles + $after_cycles}]
    set ramp_start [expr {$reset_cycles + $hold_cycles}]
    set target [expr {$rail > 0 ? $inside_lsb : -$inside_lsb}]
    for {set cycle 0} {$cycle < $total} {incr cycle} {
        if {$cycle < $ramp_start} {
            set x $rail
        } elseif {$cycle < $ramp_start + $ramp_cycles} {
            set x [expr {$rail + ($target - $rail) * ($cycle - $ramp_start + 1) / double($ramp_cycles)}]
        } else {
            set x $target
        }
        lappend inputs $x
        puts $handle [format "%d %.6f" [expr {$cycle >= $reset_cycles}] $x]
    }
    close $handle
    return $inputs
}

# VREFP and VREFN are 32 LSB either side of mid-scale
set worst_error 0.0
set worst_recovery 0
dict for {speed mode} $modes {
    run tclsh [file join $root model params.tcl] --speed $speed --out params_$speed.txt
    set suffix [dict get $mode suffix]
    foreach {side rail} {high 32.0 low -32.0} {
        set tag [join [concat $side $suffix] _]
        set inputs [write_input input_$tag.txt $rail]
        run $binary +params=params_$speed.txt +input=input_$tag.txt +noise=1 +seed=$seed +out=record_$tag.txt

        if {[catch {
            set lines [rails::read_output record_$tag.txt]
            if {[llength $lines] != [llength $inputs]} {
                error "record_$tag.txt holds [llength $lines] cycles, not [llength $inputs]"
            }
            set last [expr {$reset_cycles + $hold_cycles - 1}]
            lassign [rails::hold $lines $inputs [expr {$last - $judged_cycles + 1}] $last] mean_error overloads
            set recovery [rails::recovery $lines $inputs [expr {$last + 1}] $tolerance_lsb]
        } message]} {
            fail "$tag: $message"
        }
        puts "rail_${tag}_error_lsb = [format %.3f $mean_error]"
        puts "rail_${tag}_overloads = $overloads"
        puts "rail_${tag}_recovery_cycles = $recovery"
        set worst_error [expr {max($worst_error, abs($mean_error))}]
        set worst_recovery [expr {max($worst_recovery, $recovery)}]
    }
}

# PRED's mean stops a clamp step short of a rail, so about 1 LSB is expected
puts "rail_error_lsb = [format %.3f $worst_error]"
puts "rail_recovery_cycles = $worst_recovery"
