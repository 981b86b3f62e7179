# Model parameters of the current corner and sample, from short block decks

source [file join [file dirname [file normalize [info script]]] decks.tcl]

proc usage {} {
    puts stderr "usage: tclsh model/params.tcl --speed narrow|wide --out FILE"
    exit 2
}

# options
set speed ""
set out ""
foreach {option value} $argv {
    switch -- $option {
        --speed { set speed $value }
        --out { set out $value }
        default { usage }
    }
}
if {$speed ni {narrow wide} || $out eq ""} { usage }

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || ![file readable $env($name)]} {
        fail "$name is not set or not readable"
    }
}

# SPEED = 0 runs at 1 MHz, SPEED = 1 at 2 MHz with twice the integrator bias
if {$speed eq "narrow"} {
    set clock_hz 1e6
    set speed_level 0
} else {
    set clock_hz 2e6
    set speed_level 1
}

set parameters [dict create speed $speed speed_level $speed_level clock_hz $clock_hz]

set nets {ah al bh bl dp0 dp1 dp2 dp3 dp4 dpx dn0 dn1 dn2 dn3 dn4 dnx}

# Unit array: every bottom plate's capacitance to SP and SN
set expected {vrefp vrefn ci_ff cap_sp_total}
foreach net $nets {
    lappend expected cap_${net}_sp cap_${net}_sn
}
set array [run_deck [file join $root model array.sp] {} $expected]
foreach key $expected {
    dict set parameters $key [dict get $array $key]
}

# OTA gain and swing at this speed's bias
set expected {ota_gain ota_clip_high_v ota_clip_low_v ota_vocm_v}
set ota [run_deck [file join $root model ota.sp] [list speed_level $speed_level] $expected]
foreach key $expected {
    dict set parameters $key [dict get $ota $key]
}

# Comparator offset
set comparator [run_deck [file join $root model comparator.sp] {} {comparator_offset_v}]
dict set parameters comparator_offset_v [dict get $comparator comparator_offset_v]

# Ci left by an overload reset from either clip level
set expected {ci_residual_pos_v ci_residual_neg_v}
set reset [run_deck [file join $root model ci_reset.sp] [list speed_level $speed_level \
    ota_vocm_v [dict get $ota ota_vocm_v] \
    ota_clip_high_v [dict get $ota ota_clip_high_v] \
    ota_clip_low_v [dict get $ota ota_clip_low_v]] $expected]
foreach key $expected {
    dict set parameters $key [dict get $reset $key]
}

# Sampled noise, an estimate from .noise
set expected {noise_sample_in_v noise_sample_ref_v noise_phi2_v noise_phi1_v}
set noise [run_deck [file join $root model noise.sp] [list speed_level $speed_level] $expected]
foreach key $expected {
    dict set parameters $key [dict get $noise $key]
}

# Noise added to the integrator state each cycle (OUTN - OUTP, an estimate)
# A and B sample VIN and the references through the input switches, and the
# DAC samples the references through its own switches, scaled from a
# sampling capacitor by its 32 units against 64. Each half's charge over Ci
# gives the state. Auto-zero leaves the summing-node noise on cap_sp_total.
# The whole phi2 output noise is counted as kept in Ci, which overstates it,
# since part of it only reaches the comparator.
proc value {key} {
    global parameters
    return [dict get $parameters $key]
}
set half [expr {([value cap_ah_sn] + [value cap_al_sn] + [value cap_bh_sp] + [value cap_bl_sp]) / 4.0}]
set ci [value ci_ff]
set sampled [expr {pow($half / $ci, 2) * (2 * pow([value noise_sample_in_v], 2) + 4 * pow([value noise_sample_ref_v], 2))}]
set autozero [expr {pow([value cap_sp_total] / $ci * [value noise_phi1_v], 2)}]
dict set parameters noise_v_rms [expr {sqrt($sampled + pow([value noise_phi2_v], 2) + $autozero)}]

# Parameter file
set handle [open $out w]
dict for {key val} $parameters {
    if {$key eq "speed"} continue
    puts $handle "$key $val"
}
close $handle
