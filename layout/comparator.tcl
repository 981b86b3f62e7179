# StrongARM comparator: latch core mirrored about x = 0, SR stage and output inverters above

set out_dir build/layout
if {[info exists env(LAYOUT_DIR)]} {
    set out_dir $env(LAYOUT_DIR)
}
file mkdir $out_dir
cd $out_dir

# start from empty cells, since load would read the last run's views
file delete {*}[glob -nocomplain *.mag]

# device geometry from the kit's generator (nf = 1), um
set strip 0.22
set pad_near 0.16
set pad_far 0.39
set pad_half 0.145
set strip_half 0.115

# wires, um
set track_width 0.34
set riser_width 0.26
set rail_half 0.2

set vias {}

proc paint_box {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc paint_centred {layer x y width height} {
    paint_box $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc horizontal_wire {layer x0 x1 y width} {
    paint_box $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

proc vertical_wire {layer x y0 y1 width} {
    paint_box $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

# Cuts are painted last, so that no later wire paints over a contact.
proc cut {layer x y size} {
    global vias
    lappend vias [list $layer $x $y $size]
}

# Landings take the one-sided surround along the wire (dir v for a vertical wire).
proc via1 {x y {dir v}} {
    if {$dir eq "v"} {set width 0.26; set height 0.32} else {set width 0.32; set height 0.26}
    paint_centred metal1 $x $y $width $height
    paint_centred metal2 $x $y $width $height
    cut via1 $x $y 0.26
}

proc via2 {x y {dir v}} {
    if {$dir eq "v"} {set width 0.28; set height 0.37} else {set width 0.37; set height 0.28}
    paint_centred metal2 $x $y $width $height
    paint_centred metal3 $x $y 0.34 0.34
    cut via2 $x $y 0.28
}

proc via3 {x y} {
    paint_centred metal3 $x $y 0.38 0.38
    paint_centred metal4 $x $y 0.38 0.38
    cut via3 $x $y 0.32
}

proc via1_via2 {x y {dir v}} {
    via1 $x $y $dir
    via2 $x $y $dir
}

# tap strips with li, mcon and a metal1 rail
proc tap_strip {kind x0 x1 y} {
    global rail_half
    if {$kind eq "p"} {
        set diff psubdiff
        set contact psubdiffcont
    } else {
        set diff nsubdiff
        set contact nsubdiffcont
    }
    paint_box $diff [expr {$x0 - 0.12}] [expr {$y - 0.085}] [expr {$x1 + 0.12}] [expr {$y + 0.085}]
    paint_box locali [expr {$x0 - 0.12}] [expr {$y - 0.085}] [expr {$x1 + 0.12}] [expr {$y + 0.085}]
    paint_box metal1 [expr {$x0 - 0.18}] [expr {$y - $rail_half}] [expr {$x1 + 0.18}] [expr {$y + $rail_half}]
    paint_box $contact $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    paint_box viali [expr {$x0 + 0.04}] [expr {$y - 0.085}] [expr {$x1 - 0.04}] [expr {$y + 0.085}]
}

# One cell per device kind, drawn by the kit's generator. Pads go on one side
# only (pad top or bottom), so the strips can run out on the other side.
proc device_cell {model width pad} {
    global diff_box
    set name comparator_[string map {sky130_fd_pr__ ""} $model]_w[expr {round($width * 100)}]_$pad
    if {[info exists diff_box($name)]} {
        return $name
    }
    load $name -silent

    # The generator leaves out its contacts and metal1 unless units are the default.
    units default
    box values 0 0 0 0
    set top [expr {$pad eq "top"}]
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] \
        [dict create w $width l 0.15 nf 1 guard 0 topc $top botc [expr {!$top}]]]
    units microns
    select top cell
    if {[string match *pfet* $model]} {
        select area pdiff
    } else {
        select area ndiff
    }
    set diff_box($name) [select bbox]
    select clear
    save $name
    return $name
}

# Place a device with its diffusion centred on x and its pad-side edge at y.
# Returns the diffusion's y0 y1.
proc device {model width pad x y} {
    global diff_box
    set name [device_cell $model $width $pad]
    load comparator -silent
    lassign $diff_box($name) x0 y0 x1 y1
    set centre [expr {($x0 + $x1) / 2.0}]
    if {$pad eq "top"} {
        set offset [expr {$y - $y1}]
    } else {
        set offset [expr {$y - $y0}]
    }
    getcell $name child 0 0 parent [expr {$x - $centre}]um ${offset}um
    select clear
    return [list [expr {$y0 + $offset}] [expr {$y1 + $offset}]]
}

# pad row centre of a device placed by its pad-side edge
proc pad_row {pad y} {
    global pad_near pad_far
    if {$pad eq "top"} {
        return [expr {$y + ($pad_near + $pad_far) / 2.0}]
    }
    return [expr {$y - ($pad_near + $pad_far) / 2.0}]
}

set nfet sky130_fd_pr__nfet_01v8
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8

load comparator -silent
units microns

# rows and tracks, um
set rail_0 0.0
set tail_bridge 0.55
set tail_bottom 0.85
set pair_1_bottom 4.0
set pair_1_top 6.0
set dummy_bridge_1 6.3
set track_da 6.9
set track_db 7.6
set pair_jog 8.1
set pair_2_bottom 8.4
set pair_2_top 10.4
set input_low 10.675
set input_high 11.375
set rail_1 12.0
set latch_n_top 13.6
set track_inverter 14.6
set shield_low 15.3
set track_oa 16.0
set track_ob 16.7
set shield_high 17.4
set latch_p_bottom 18.4
set rail_2 21.1
set sr_p_top 23.5
set sr_n_bottom 31.0
set rail_3 32.7

set half_width 8.5
set strap_x 8.3
set inner_strap_x 3.0
set input_x 3.5
set pair_x 0.8
set dummy_x 2.3
set pair_stack_x 1.5
set tail_x 0.62

# core columns, distance from the axis
set reset_drain_column 2.24
set latch_column 1.2
set reset_latch_column 3.5
set first_inverter_column 5.0
set second_inverter_column 6.6
set jog 0.75

# Tail: two W = 2 fingers under the pair, pads up to the LATCH bar
foreach side {-1 1} {
    set x [expr {$side * $tail_x}]
    lassign [device $nfet 2 top $x [expr {$tail_bottom + 2.0}]] tail_y0 tail_y1
    vertical_wire metal1 [expr {$x + $side * $strip}] $rail_0 $tail_y0 0.23
    vertical_wire metal1 [expr {$x - $side * $strip}] $tail_bridge $tail_y0 0.23
}
horizontal_wire metal1 [expr {-$tail_x + $strip - $strip_half}] [expr {$tail_x - $strip + $strip_half}] $tail_bridge 0.23
via1 0 $tail_bridge
set latch_bar [pad_row top $tail_y1]
horizontal_wire metal1 [expr {-$tail_x - $pad_half}] [expr {$tail_x + $pad_half}] $latch_bar 0.23
foreach side {-1 1} {
    set x [expr {$side * $tail_x}]
    via1_via2 $x $latch_bar h
    paint_centred metal3 $x $latch_bar 0.5 0.5
    via3 $x $latch_bar
}
horizontal_wire metal4 [expr {-$tail_x - 0.2}] [expr {$tail_x + 0.2}] $latch_bar 0.4

# Input pair as a cross-quad: the lower row holds INP then INN, the upper row
# INN then INP, each finger W = 2 on its own diffusion with a shorted lvt
# dummy outside it. Every net that crosses the axis has its mirror image.
# The drain stubs all run past both drain tracks, so DA and DB get the same
# length of metal1 beside the TAIL strips.
proc pair_half {side} {
    global nfet_lvt pair_x dummy_x strip strip_half pad_half inner_strap_x input_x
    global pair_1_bottom pair_1_top pair_2_bottom pair_2_top dummy_bridge_1 pair_jog
    global track_da track_db pair_stack_x input_low input_high rail_1
    if {$side < 0} {
        set own_track $track_da
        set other_track $track_db
    } else {
        set own_track $track_db
        set other_track $track_da
    }
    set x [expr {$side * $pair_x}]
    set out [expr {$x + $side * $strip}]
    set in [expr {$x - $side * $strip}]
    set dummy [expr {$side * $dummy_x}]
    set strap [expr {$side * $inner_strap_x}]

    # lower row, pads below
    device $nfet_lvt 2 bottom $x $pair_1_bottom
    device $nfet_lvt 2 bottom $dummy $pair_1_bottom
    set pads [pad_row bottom $pair_1_bottom]
    vertical_wire metal1 $out $pair_1_top [expr {$track_db + 0.16}] 0.23
    via1_via2 $out $own_track
    vertical_wire metal1 $in $pair_1_top $pair_2_bottom 0.23
    via1 $x $pads h
    horizontal_wire metal2 $x [expr {$side * $input_x}] $pads 0.26
    horizontal_wire metal1 $dummy $strap $pads 0.23
    foreach offset {-1 1} {
        vertical_wire metal1 [expr {$dummy + $offset * $strip}] $pair_1_top $dummy_bridge_1 0.23
    }
    horizontal_wire metal1 [expr {$dummy - $side * ($strip + $strip_half)}] $strap $dummy_bridge_1 0.23

    # upper row, pads above
    device $nfet_lvt 2 top $x $pair_2_top
    device $nfet_lvt 2 top $dummy $pair_2_top
    set pads [pad_row top $pair_2_top]
    vertical_wire metal1 $out $pair_jog $pair_2_bottom 0.23
    horizontal_wire metal1 $out [expr {$side * $pair_stack_x}] $pair_jog 0.23
    vertical_wire metal1 [expr {$side * $pair_stack_x}] [expr {$track_da - 0.16}] $pair_jog 0.23
    via1_via2 [expr {$side * $pair_stack_x}] $other_track
    foreach offset {-1 1} {
        vertical_wire metal1 [expr {$dummy + $offset * $strip}] $pair_jog $pair_2_bottom 0.23
    }
    horizontal_wire metal1 [expr {$dummy - $side * ($strip + $strip_half)}] $strap $pair_jog 0.23
    vertical_wire metal1 $dummy $pads $rail_1 0.29

    # VSS strap between the lower rails
    vertical_wire metal1 $strap 0 $rail_1 0.3
}
pair_half -1
pair_half 1

# TAIL riser and bridge between the two rows
vertical_wire metal2 0 $tail_bridge $dummy_bridge_1 $riser_width
horizontal_wire metal1 [expr {-$pair_x + $strip - $strip_half}] [expr {$pair_x - $strip + $strip_half}] $dummy_bridge_1 0.23
via1 0 $dummy_bridge_1

# Drain tracks: the same length for DA and DB, between two VSS shields, so
# that each sees the other and one shield
foreach y [list $track_da $track_db] {
    horizontal_wire metal3 -2.2 2.2 $y $track_width
}
foreach y [list [expr {$track_da - 0.7}] [expr {$track_db + 0.7}]] {
    horizontal_wire metal3 [expr {-$inner_strap_x}] $inner_strap_x $y $track_width
    foreach side {-1 1} {
        via1_via2 [expr {$side * $inner_strap_x}] $y
    }
}

# Input gates. INP and INN cross once above the upper row, on two tracks.
set upper_pads [pad_row top $pair_2_top]
via1_via2 [expr {-$pair_x}] $input_low h
horizontal_wire metal3 [expr {-$pair_x}] $input_x $input_low $track_width
vertical_wire metal1 $pair_x $upper_pads $input_high 0.29
via1_via2 $pair_x $input_high h
horizontal_wire metal3 [expr {-$input_x}] $pair_x $input_high $track_width
set lower_pads [pad_row bottom $pair_1_bottom]
vertical_wire metal2 [expr {-$input_x}] [expr {$lower_pads - 0.13}] $input_high $riser_width
via2 [expr {-$input_x}] $input_high
vertical_wire metal2 $input_x [expr {$lower_pads - 0.13}] $input_low $riser_width
via2 $input_x $input_low

# Latch, reset switches and the first two inverters, one half at a time.
# The cross-coupled gates and the first inverters reach the other half on
# two tracks, the left drain's on one and the right drain's on the other.
proc core_half {side} {
    global nfet pfet strip strip_half pad_half jog riser_width track_width
    global latch_column reset_drain_column reset_latch_column first_inverter_column second_inverter_column
    global latch_n_top latch_p_bottom rail_1 rail_2 track_inverter
    global track_oa track_ob track_da track_db sr_y
    if {$side < 0} {
        set own_track $track_oa
        set other_track $track_ob
        set pair_track $track_da
        set sr_input $sr_y(SETB)
    } else {
        set own_track $track_ob
        set other_track $track_oa
        set pair_track $track_db
        set sr_input $sr_y(RESETB)
    }
    set n_pads [pad_row top $latch_n_top]
    set p_pads [pad_row bottom $latch_p_bottom]

    # latch pair: drain strip toward the axis, nfet source on the pair's drain
    set x [expr {$side * $latch_column}]
    set in [expr {$x - $side * $strip}]
    set out [expr {$x + $side * $strip}]
    lassign [device $nfet 1 top $x $latch_n_top] n_y0 n_y1
    lassign [device $pfet 2 bottom $x $latch_p_bottom] p_y0 p_y1
    set n_via [expr {($n_y0 + $n_y1) / 2.0}]
    set p_via [expr {$p_y0 + 0.5}]
    via1 $in $n_via
    via1 $in $p_via
    vertical_wire metal2 $in $n_via $p_via $riser_width
    via2 $in $own_track
    vertical_wire metal1 $out $p_y1 $rail_2 0.23
    via1 $out $n_via
    set drain_x [expr {$side * ($reset_drain_column - $strip)}]
    horizontal_wire metal2 $out $drain_x $n_via 0.26
    vertical_wire metal1 $x $n_pads $p_pads [expr {2 * $pad_half}]
    set jog_x [expr {$x - $side * $jog}]
    horizontal_wire metal1 $x $jog_x $other_track 0.26
    via1_via2 $jog_x $other_track

    # reset switch on the pair's drain, its riser down to the drain track
    set x [expr {$side * $reset_drain_column}]
    lassign [device $pfet 1 bottom $x $latch_p_bottom] r_y0 r_y1
    set r_via [expr {($r_y0 + $r_y1) / 2.0}]
    via1 $drain_x $r_via
    vertical_wire metal2 $drain_x [expr {$track_da - 0.2}] $r_via $riser_width
    via2 $drain_x $pair_track
    vertical_wire metal1 [expr {$x + $side * $strip}] $r_y1 $rail_2 0.23

    # Reset switch on the latch node. Its riser runs on past its own cross
    # track to the lower one on both sides, so OA and OB get equal risers.
    set x [expr {$side * $reset_latch_column}]
    lassign [device $pfet 1 bottom $x $latch_p_bottom] r_y0 r_y1
    set drain [expr {$x + $side * $strip}]
    via1 $drain $r_via
    vertical_wire metal2 $drain [expr {$track_oa - 0.2}] $r_via $riser_width
    via2 $drain $own_track
    vertical_wire metal1 [expr {$x - $side * $strip}] $r_y1 $rail_2 0.23

    # LATCH bar across both reset gates
    set bar_x0 [expr {$side * ($reset_drain_column - $pad_half)}]
    set bar_x1 [expr {$side * ($reset_latch_column + $pad_half)}]
    horizontal_wire metal1 $bar_x0 $bar_x1 $p_pads 0.23
    via1_via2 [expr {$side * ($reset_drain_column + $reset_latch_column) / 2.0}] $p_pads h

    # inverters: drain strip toward the axis, gate jog outward
    foreach {distance width gate_track} [list $first_inverter_column 0.42 $own_track $second_inverter_column 0.42 $track_inverter] {
        set x [expr {$side * $distance}]
        set in [expr {$x - $side * $strip}]
        set out [expr {$x + $side * $strip}]
        lassign [device $nfet $width top $x $latch_n_top] n_y0 n_y1
        lassign [device $pfet 1 bottom $x $latch_p_bottom] p_y0 p_y1
        set n_via [expr {($n_y0 + $n_y1) / 2.0}]
        set p_via [expr {($p_y0 + $p_y1) / 2.0}]
        via1 $in $n_via
        via1 $in $p_via
        vertical_wire metal1 $out $rail_1 $n_y0 0.23
        vertical_wire metal1 $out $p_y1 $rail_2 0.23
        vertical_wire metal1 $x $n_pads $p_pads [expr {2 * $pad_half}]
        set jog_x [expr {$x + $side * $jog}]
        horizontal_wire metal1 $x $jog_x $gate_track 0.26
        via1_via2 $jog_x $gate_track
        lappend riser($distance) $in $n_via $p_via
    }

    # first inverter output to the second inverter's gate
    lassign $riser($first_inverter_column) in n_via p_via
    vertical_wire metal2 $in $n_via $p_via $riser_width
    via2 $in $track_inverter
    horizontal_wire metal3 $in [expr {$side * ($second_inverter_column + $jog)}] $track_inverter $track_width

    # second inverter output runs up to the SR stage
    lassign $riser($second_inverter_column) in n_via p_via
    vertical_wire metal2 $in $n_via $sr_input $riser_width
    via2 $in $sr_input
    return $in
}

# SR tracks, um
set sr_tracks {X 24.4 Y 25.1 OUT 25.8 OUTB 25.8 SETB 26.5 RESETB 27.2 RSTB 27.9 X_n1 28.6 Y_n1 29.3 Y_n2 30.0}
array set sr_y $sr_tracks

set sr_input_x(SETB) [core_half -1]
set sr_input_x(RESETB) [core_half 1]

# cross-coupling tracks
horizontal_wire metal3 [expr {-($first_inverter_column + $jog)}] [expr {$latch_column - $jog}] $track_oa $track_width
horizontal_wire metal3 [expr {-($latch_column - $jog)}] [expr {$first_inverter_column + $jog}] $track_ob $track_width

# The cross tracks lie between two VSS shields for the same reason as the
# drain tracks: without them OB's track sat next to LATCH and OA's next to
# OAB, which gave 6 mV of offset on the extracted block.
foreach y [list $shield_low $shield_high] {
    horizontal_wire metal3 [expr {-$strap_x}] $strap_x $y $track_width
    foreach side {-1 1} {
        via2 [expr {$side * $strap_x}] $y
    }
}

# LATCH track and its riser from the tail's bar
set p_pads [pad_row bottom $latch_p_bottom]
set latch_span [expr {($reset_drain_column + $reset_latch_column) / 2.0}]
horizontal_wire metal3 [expr {-$latch_span}] $latch_span $p_pads $track_width
vertical_wire metal4 0 $latch_bar $p_pads 0.4
via3 0 $p_pads

# SR stage and output inverters, drawn upside down on the core's n-well:
# pfets below with pads up, nfets above with pads down. Each column is
# {gate  nfet width, left strip, right strip  pfet width, left strip, right strip}.
set sr_columns {
    SETB   {1 X_n1 X}     {1 VDD X}
    Y      {1 X_n1 VSS}   {1 X VDD}
    RESETB {1 Y_n1 Y}     {1 VDD Y}
    X      {1 Y_n1 Y_n2}  {1 VDD Y}
    RSTB   {1 Y_n2 VSS}   {1 Y VDD}
    Y      {0.84 VSS OUT} {2 VDD OUT}
    OUT    {0.84 VSS OUTB} {2 VDD OUTB}
}
set sr_pitch 1.6
set n_pads [pad_row bottom $sr_n_bottom]
set p_pads [pad_row top $sr_p_top]
set column 0
foreach {gate n_spec p_spec} $sr_columns {
    set x [expr {($column - 3) * $sr_pitch}]
    lassign $n_spec n_width n_left n_right
    lassign $p_spec p_width p_left p_right
    lassign [device $nfet $n_width bottom $x $sr_n_bottom] n_y0 n_y1
    lassign [device $pfet $p_width top $x $sr_p_top] p_y0 p_y1
    set n_via [expr {($n_y0 + $n_y1) / 2.0}]
    set p_via [expr {$p_y1 - 0.5}]
    foreach net [list $n_left $n_right] offset {-1 1} {
        set strip_x [expr {$x + $offset * $strip}]
        if {$net eq "VSS"} {
            vertical_wire metal1 $strip_x $n_y1 $rail_3 0.23
        } else {
            via1 $strip_x $n_via
            vertical_wire metal2 $strip_x $sr_y($net) $n_via $riser_width
            via2 $strip_x $sr_y($net)
            lappend taps($net) $strip_x
        }
    }
    foreach net [list $p_left $p_right] offset {-1 1} {
        set strip_x [expr {$x + $offset * $strip}]
        if {$net eq "VDD"} {
            vertical_wire metal1 $strip_x $rail_2 $p_y0 0.23
        } else {
            via1 $strip_x $p_via
            vertical_wire metal2 $strip_x $p_via $sr_y($net) $riser_width
            via2 $strip_x $sr_y($net)
            lappend taps($net) $strip_x
        }
    }
    vertical_wire metal1 $x $p_pads $n_pads [expr {2 * $pad_half}]
    set jog_x [expr {$x - $jog}]
    horizontal_wire metal1 $x $jog_x $sr_y($gate) 0.26
    via1_via2 $jog_x $sr_y($gate)
    lappend taps($gate) $jog_x
    incr column
}
foreach net {SETB RESETB} {
    lappend taps($net) $sr_input_x($net)
}

# Every SR track spans its taps, and is at least 0.8 um long for metal3's minimum area.
foreach net [array names taps] {
    set low [tcl::mathfunc::min {*}$taps($net)]
    set high [tcl::mathfunc::max {*}$taps($net)]
    if {$high - $low < 0.8} {
        set high [expr {$low + 0.8}]
    }
    horizontal_wire metal3 [expr {$low - 0.17}] [expr {$high + 0.17}] $sr_y($net) $track_width
}

# rails and wells
tap_strip p [expr {-$half_width}] $half_width $rail_0
tap_strip p [expr {-$half_width}] $half_width $rail_1
tap_strip n -7.9 7.9 $rail_2
tap_strip p [expr {-$half_width}] $half_width $rail_3
paint_box nwell -8.2 [expr {$latch_p_bottom - 0.6}] 8.2 [expr {$sr_p_top + 0.6}]

# VSS straps join the three p-tap rails over the n-well
foreach side {-1 1} {
    set x [expr {$side * $strap_x}]
    vertical_wire metal2 $x $rail_0 $rail_3 0.4
    foreach y [list $rail_0 $rail_1 $rail_3] {
        via1 $x $y
    }
}

# contacts
foreach item $vias {
    lassign $item layer x y size
    paint_centred $layer $x $y $size $size
}

# ports
set port_index 1
proc port_label {name layer x y width height} {
    global port_index
    box values [expr {$x - $width / 2.0}]um [expr {$y - $height / 2.0}]um \
        [expr {$x + $width / 2.0}]um [expr {$y + $height / 2.0}]um
    label $name c $layer
    port make $port_index
    incr port_index
}
port_label INP metal2 [expr {-$input_x}] 7.0 0.26 0.5
port_label INN metal2 $input_x 7.0 0.26 0.5
port_label LATCH metal4 0 5.0 0.4 0.5
port_label RSTB metal3 [expr {0.85 + 0.4}] $sr_y(RSTB) 0.5 0.3
port_label OUT metal3 [expr {2 * $sr_pitch + $strip + 0.3}] $sr_y(OUT) 0.3 0.3
port_label OUTB metal3 [expr {3 * $sr_pitch + $strip + 0.3}] $sr_y(OUTB) 0.3 0.3
port_label VDD metal1 0 $rail_2 1.0 0.4
port_label VSS metal1 0 $rail_0 1.0 0.4

# latch nodes, named for the clock generator's bench
foreach {net y} [list OA $track_oa OB $track_ob] {
    box values -0.1um [expr {$y - 0.1}]um 0.1um [expr {$y + 0.1}]um
    label $net c metal3
}

select top cell
save comparator
gds write comparator.gds
quit -noprompt
