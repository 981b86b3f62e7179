# Model bench: block parameters of this corner and sample, then 65,536 cycles of a -3 dBFS tone

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model decks.tcl]
enter_run
set seed [sample_seed]

dict for {speed mode} $modes {
    run tclsh [file join $root model params.tcl] --speed $speed --out params_$speed.txt
    run $binary +params=params_$speed.txt +cycles=$cycles +amplitude_dbfs=-3 \
        +signal_bin=[dict get $mode bin] +noise=1 +seed=$seed +out=record_$speed.txt
    set figures [run $python [file join $root model spectrum.py] record_$speed.txt --cycles $cycles \
        --rate [dict get $mode rate] --bin [dict get $mode bin] --band {*}[dict get $mode band] \
        --suffix [dict get $mode suffix]]
    puts $figures
}

# Block figures of this sample, narrowband
set handle [open params_narrow.txt]
set parameters [dict create]
foreach line [split [read $handle] "\n"] {
    if {[llength $line] == 2} { dict set parameters {*}$line }
}
close $handle
set msb [expr {[dict get $parameters cap_dp4_sp] - [dict get $parameters cap_dp4_sn]
    - [dict get $parameters cap_dn4_sp] + [dict get $parameters cap_dn4_sn]}]
puts "msb_weight_ff = [format %.3f $msb]"
puts "comparator_offset_mv = [format %.2f [expr {1e3 * [dict get $parameters comparator_offset_v]}]]"
puts "ota_gain_db = [format %.2f [expr {20 * log10([dict get $parameters ota_gain])}]]"
puts "noise_estimate_uv = [format %.1f [expr {1e6 * [dict get $parameters noise_v_rms]}]]"
