# PSRR bench: supply gains of the front end from .ac, then a 1 kHz VDD ripple through the model

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model decks.tcl]
enter_run

proc read_params {path} {
    set handle [open $path]
    set params [dict create]
    foreach line [split [read $handle] "\n"] {
        if {[llength $line] == 2} { dict set params {*}$line }
    }
    close $handle
    return $params
}

# Model parameters, narrowband
run tclsh [file join $root model params.tcl] --speed narrow --out params.txt
set params [read_params params.txt]

# Supply gains in each phase's static configuration
set nets {ah al bh bl dp0 dp1 dp2 dp3 dp4 dpx dn0 dn1 dn2 dn3 dn4 dnx}
set expected {}
foreach phase {1 2} {
    foreach net [concat $nets summing out] {
        lappend expected supply_phi${phase}_$net
    }
}
set gains [run_deck [file join $root benches psrr.sp] {} $expected]
proc gain {phase net} {
    return [dict get $::gains supply_phi${phase}_$net]
}

# Charge that one volt of ripple moves into Ci in a cycle: each bottom plate
# carries its phi2 level less the phi1 level it was sampled at, and what
# the summing nodes move between the phases stays on their own load.
set charge 0.0
foreach net $nets {
    set coupling [expr {[dict get $params cap_${net}_sp] - [dict get $params cap_${net}_sn]}]
    set charge [expr {$charge + $coupling * ([gain 2 $net] - [gain 1 $net])}]
}
set charge [expr {$charge - [dict get $params cap_sp_total] * ([gain 2 summing] - [gain 1 summing])}]
if {$charge == 0.0} { fail "the supply moves no charge in the .ac runs" }

# An input of one LSB moves this much charge in a cycle
set lsb_v [expr {([dict get $params vrefp] - [dict get $params vrefn]) / 64.0}]
set input_charge [expr {$lsb_v * ([dict get $params cap_bh_sp] + [dict get $params cap_bl_sp]
    - [dict get $params cap_ah_sp] - [dict get $params cap_al_sp]
    + [dict get $params cap_ah_sn] + [dict get $params cap_al_sn]
    - [dict get $params cap_bh_sn] - [dict get $params cap_bl_sn])}]

# The supply gains are small-signal, so the model's ripple is scaled to give a
# tone of about 0.07 LSB (-50 dBc), clear of the noise floor, and PSRR is the
# ratio of the ripple to its input-referred tone. A physical ripple of a few
# millivolts would sit far below the floor.
set handle [open params_psrr.txt w]
puts -nonewline $handle [read [set source [open params.txt]]]
close $source
puts $handle "supply_charge_fc_per_v $charge"
close $handle
set signal_lsb [expr {32 * pow(10, -3 / 20.0)}]
set ripple_v [expr {0.07 * $input_charge / abs($charge)}]

# Ripple on bin 67 (1022 Hz) and the -3 dBFS tone on bin 101 (1541 Hz)
set cycles 65536
run $binary +params=params_psrr.txt +cycles=$cycles +amplitude_dbfs=-3 +signal_bin=101 \
    +ripple_v=$ripple_v +ripple_bin=67 +noise=1 +seed=0 +out=record.txt
set figures [run $python [file join $root model spectrum.py] record.txt --cycles $cycles \
    --rate 1e6 --bin 101 --band 300 3400 --tone 67]
if {![regexp -line {^tone_dbc = (\S+)$} $figures -> tone_dbc]} { fail "spectrum printed no tone_dbc" }

set referred_v [expr {$signal_lsb * pow(10, $tone_dbc / 20.0) * $lsb_v}]
puts "psrr_db = [format %.1f [expr {20 * log10($ripple_v / $referred_v)}]]"
puts "psrr_charge_db = [format %.1f [expr {20 * log10($input_charge / $lsb_v / abs($charge))}]]"
foreach phase {1 2} {
    puts "supply_gain_phi${phase}_db = [format %.1f [expr {20 * log10(abs([gain $phase out]))}]]"
}
