# Model bench: block parameters of this corner and sample, then 65,536 cycles of a -3 dBFS tone

set root [file dirname [file dirname [file normalize [info script]]]]
set binary [file join $root build model rodvoiceadc_model]
set python /usr/bin/python3

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_SEED SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} { fail "$name is not set" }
}

# The run without mismatch samples has an empty seed, and takes seed 0
set seed [expr {$env(SIGNOFF_SEED) eq "" ? 0 : $env(SIGNOFF_SEED)}]
if {![file executable $binary]} { fail "no model binary $binary (make model)" }
cd $env(SIGNOFF_DIR)

proc run {args} {
    if {[catch {exec {*}$args 2>@ stderr} output]} {
        fail "[lindex $args 0] failed: $output"
    }
    return $output
}

# The narrowband tone sits on bin 67 (1022 Hz at 1 MHz) and the wideband one
# on bin 33 (1007 Hz at 2 MHz), both odd, so the record holds whole periods
# and no harmonic lands on another's bin.
set cycles 65536
set modes {
    narrow {rate 1e6 bin 67 band {300 3400} suffix ""}
    wide   {rate 2e6 bin 33 band {50 7000} suffix wide}
}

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
