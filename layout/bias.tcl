# Bias block: mirror rows east of a metal3 trunk channel, VOCM divider and bypass caps west of it

set out_dir build/layout
if {[info exists env(LAYOUT_DIR)]} {
    set out_dir $env(LAYOUT_DIR)
}
file mkdir $out_dir
cd $out_dir

# start from empty cells, since load would read the last run's views
file delete {*}[glob -nocomplain *.mag]

# routing, um
set strap_pitch 0.8
set strap_half 0.2
set strap_gap 0.6
set gate_gap 0.7
set row_gap 1.2
set piece_gap 0.5
set lvt_gap 1.2
set trunk_pitch 1.0
set trunk_half 0.2
set ring_margin 1.0
set via1_half 0.13
set via2_half 0.14
set via3_half 0.16

# Trunks west to east. The nets that the divider and the caps need come
# first, so their connections west of the channel cross no strap.
set trunk_nets {VSS VDD VOCM VBN VCN VCP VBP IBIAS SPEED VBP0 N0C N1C N2C FAST SPEEDB}
set index 0
foreach net $trunk_nets {
    set trunk_x($net) [expr {-1.0 - ([llength $trunk_nets] - 1 - $index) * $trunk_pitch}]
    incr index
}
set rows_x0 1.5

proc paint_box {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via {layer x y half} {
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via1 onto metal that a subcell drew: the enclosures are painted here too,
# since Magic checks them in this cell alone.
proc pad_via1 {x y} {
    global via1_half
    paint_box metal1 [expr {$x - $via1_half}] [expr {$y - $via1_half - 0.04}] \
        [expr {$x + $via1_half}] [expr {$y + $via1_half + 0.04}]
    paint_box metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via1 $x $y $via1_half
}

# The kit's contact procs read the box in internal units.
proc kit_draw {command args} {
    units internal
    sky130::$command {*}$args
    units microns
}

# rectangles of one layer in a saved view, um
proc mag_rects {name layer} {
    set handle [open $name.mag]
    set text [read $handle]
    close $handle
    set scale 0.01
    set current ""
    set rects {}
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>} $line -> current]} {
        } elseif {$current eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} {
            lappend rects [list [expr {$x0 * $scale}] [expr {$y0 * $scale}] \
                [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
        }
    }
    return $rects
}

# Kit device, and what the rows need of it: outline, stripe centres and
# their bottom, gate pad span and top.
proc device {name type params} {
    global shape
    load $name -silent

    # The generators scale their shapes by the current units.
    units default
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    save $name
    units microns

    select top cell
    set outline [select bbox]
    select clear
    set contact [expr {[string match *pfet* $type] ? "pdiffc" : "ndiffc"}]
    set stripes {}
    set bottom 1e9
    foreach rect [mag_rects $name $contact] {
        lassign $rect x0 y0 x1 y1
        lappend stripes [expr {($x0 + $x1) / 2.0}]
        set bottom [expr {min($bottom, $y0)}]
    }
    set pad_x0 1e9
    set pad_x1 -1e9
    set pad_y0 1e9
    set pad_y1 -1e9
    foreach rect [mag_rects $name polycont] {
        lassign $rect x0 y0 x1 y1
        set pad_x0 [expr {min($pad_x0, $x0)}]
        set pad_x1 [expr {max($pad_x1, $x1)}]
        set pad_y0 [expr {min($pad_y0, $y0)}]
        set pad_y1 [expr {max($pad_y1, $y1)}]
    }
    set shape($name) [list $outline [lsort -real [lsort -unique $stripes]] [expr {$bottom - 0.06}] \
        [expr {$pad_x0 - 0.06}] [expr {$pad_y0 - 0.03}] [expr {$pad_x1 + 0.06}] [expr {$pad_y1 + 0.03}]]
}

# Rows as pieces, source and drain nets, gate nets (see place_row). In the
# NMOS rows the IBIAS mirror and the bias unit pair each sit between dummies
# of their own finger.
set n_rows {
    {{n_mirror VSS} {n_mirror 4 N0C IBIAS VSS} {n_mirror 2 VBP0 IBIAS VSS} {n_mirror 1 VCP IBIAS VSS}
        {n_mirror VSS}}
    {VSS N0C VBP0 VCP} {IBIAS}
    {{n_unit VSS} {n_unit 1 N1C VBN VSS} {n_unit 1 N2C VBN VSS} {n_unit VSS}}
    {VSS N1C N2C} {VBN}
    {{n_cascode 1 IBIAS VCN N0C} {n_cascode 1 VBN VCN N1C} {n_cascode 1 VBP VCN N2C}}
    {IBIAS N0C VBN N1C VBP N2C} {VCN}
    {{n_bias 1 VCN VCN VSS} {n_inverter 1 SPEEDB SPEED VSS}}
    {VCN SPEEDB VSS} {VCN SPEED}
}

# PMOS rows. MP1 sits between dummies, as its folding source unit does in the OTA.
set p_rows {
    {{p_bias 1 VCP VCP VDD} {p_switch 1 VBN SPEEDB FAST} {p_inverter 1 SPEEDB SPEED VDD}}
    {VCP VBN FAST SPEEDB VDD} {VCP SPEEDB SPEED}
    {{p_mirror VDD} {p_mirror 2 VBP0 VBP0 VDD} {p_mirror 1 VCN VBP0 VDD} {p_mirror 2 VBN VBP0 VDD}
        {p_mirror 2 FAST VBP0 VDD} {p_mirror VDD}}
    {VDD VBP0 VCN VBN FAST} {VBP0}
    {{p_source VDD} {p_source 2 P1C VBP VDD} {p_source VDD} {p_cascode 2 VBP VCP P1C}}
    {VDD P1C VBP} {VBP VCP}
}

# Devices. Gate contacts are on top only, so the source and drain stripes
# can run straight down to the straps under each row.
set kinds {
    n_mirror    sky130_fd_pr__nfet_01v8     {w 2 l 2}
    n_unit      sky130_fd_pr__nfet_01v8     {w 4 l 1}
    n_cascode   sky130_fd_pr__nfet_01v8     {w 5 l 0.5}
    n_bias      sky130_fd_pr__nfet_01v8     {w 1 l 10}
    n_inverter  sky130_fd_pr__nfet_01v8     {w 0.5 l 0.15}
    p_bias      sky130_fd_pr__pfet_01v8_lvt {w 1 l 2.5}
    p_switch    sky130_fd_pr__pfet_01v8_lvt {w 2 l 0.35}
    p_inverter  sky130_fd_pr__pfet_01v8     {w 1 l 0.15}
    p_mirror    sky130_fd_pr__pfet_01v8_lvt {w 2 l 2}
    p_source    sky130_fd_pr__pfet_01v8_lvt {w 10 l 2}
    p_cascode   sky130_fd_pr__pfet_01v8_lvt {w 10 l 1}
}
set used {}
foreach {pieces nets gate_nets} [concat $n_rows $p_rows] {
    foreach piece $pieces {
        dict set used [lindex $piece 0] [expr {[llength $piece] == 2 ? 1 : [lindex $piece 1]}] 1
    }
}
foreach {kind type params} $kinds {
    foreach fingers [dict keys [dict get $used $kind]] {
        device bias_${kind}_$fingers $type [dict merge $params \
            [dict create nf $fingers guard 0 topc 1 botc 0]]
    }
}

load bias -silent
units microns

# A piece is {kind fingers drain gate source}, or {kind rail} for a dummy,
# whose gate, source and drain are shorted on metal1. Pieces sit on one
# stripe bottom line. Source and drain straps lie under the row, nearest
# first in the order given, and gate straps above it.
set straps {}
proc place_row {y_base pieces nets gate_nets} {
    global shape strap_pitch strap_gap gate_gap piece_gap lvt_gap rows_x0 via1_half straps row_right

    set index 0
    foreach net $nets {
        set strap_y($net,drain) [expr {$y_base - $strap_gap - $index * $strap_pitch}]
        incr index
    }

    set pad_top -1e9
    foreach piece $pieces {
        set cell bias_[lindex $piece 0]_[expr {[llength $piece] == 2 ? 1 : [lindex $piece 1]}]
        lassign $shape($cell) outline stripes bottom pad_x0 pad_y0 pad_x1 pad_y1
        set pad_top [expr {max($pad_top, $y_base - $bottom + $pad_y1)}]
    }
    set index 0
    foreach net $gate_nets {
        set strap_y($net,gate) [expr {$pad_top + $gate_gap + $index * $strap_pitch}]
        incr index
    }

    set x $rows_x0
    set previous ""
    foreach piece $pieces {
        set kind [lindex $piece 0]
        set cell bias_${kind}_[expr {[llength $piece] == 2 ? 1 : [lindex $piece 1]}]
        lassign $shape($cell) outline stripes bottom pad_x0 pad_y0 pad_x1 pad_y1
        lassign $outline x0 y0 x1 y1

        # LVT and standard-VT pfets keep their implants apart
        if {[string match p_* $kind] && $previous ne ""
                && ([string match *inverter $kind] != [string match *inverter $previous])} {
            set x [expr {$x + $lvt_gap}]
        }
        set previous $kind

        set origin_x [expr {$x - $x0}]
        set origin_y [expr {$y_base - $bottom}]
        getcell $cell child 0 0 parent ${origin_x}um ${origin_y}um
        select clear
        set pad_x0 [expr {$pad_x0 + $origin_x}]
        set pad_x1 [expr {$pad_x1 + $origin_x}]
        set pad_y0 [expr {$pad_y0 + $origin_y}]
        set pad_y1 [expr {$pad_y1 + $origin_y}]

        if {[llength $piece] == 2} {
            set rail [lindex $piece 1]
            set stripe [expr {[lindex $stripes 0] + $origin_x}]
            paint_box metal1 [expr {$stripe - 0.115}] [expr {$pad_y0 - 0.5}] \
                [expr {[lindex $stripes end] + $origin_x + 0.115}] $pad_y1
            set connections [list $stripe $rail]
            set gate ""
        } else {
            lassign $piece kind fingers drain gate source
            set connections {}
            set index 0
            foreach stripe $stripes {
                lappend connections [expr {$stripe + $origin_x}] [expr {$index % 2 ? $drain : $source}]
                incr index
            }
        }

        # stripes down to their straps
        foreach {stripe net} $connections {
            set y $strap_y($net,drain)
            paint_box metal1 [expr {$stripe - 0.115}] [expr {$y - $via1_half - 0.04}] \
                [expr {$stripe + 0.115}] $y_base
            paint_box metal1 [expr {$stripe - $via1_half}] [expr {$y - $via1_half - 0.04}] \
                [expr {$stripe + $via1_half}] [expr {$y + $via1_half + 0.04}]
            via via1 $stripe $y $via1_half
            lappend ends($net,drain) $stripe
        }

        # gate pads joined, and a stub up to the gate strap
        if {$gate ne ""} {
            paint_box metal1 $pad_x0 $pad_y0 $pad_x1 $pad_y1
            set centre [expr {($pad_x0 + $pad_x1) / 2.0}]
            set y $strap_y($gate,gate)
            paint_box metal1 [expr {$centre - $via1_half}] $pad_y0 [expr {$centre + $via1_half}] \
                [expr {$y + $via1_half + 0.04}]
            via via1 $centre $y $via1_half
            lappend ends($gate,gate) $centre
        }
        set x [expr {$x + $x1 - $x0 + $piece_gap}]
    }
    set row_right [expr {max($row_right, $x - $piece_gap)}]

    foreach key [array names ends] {
        lappend straps [list [lindex [split $key ,] 0] $strap_y($key) [lsort -real $ends($key)]]
    }
    return [list [expr {$pad_top + $gate_gap + ([llength $gate_nets] - 1) * $strap_pitch}] $pad_top]
}

# Rows bottom up, each far enough above the last for its own straps.
set row_right -1e9
set y 0.0
set bands {}
foreach group [list $n_rows $p_rows] {
    set band_bottom ""
    foreach {pieces nets gate_nets} $group {
        set y_base [expr {$y + $strap_gap + ([llength $nets] - 1) * $strap_pitch + $row_gap}]
        if {$band_bottom eq ""} {
            set band_bottom [expr {$y_base - $strap_gap - ([llength $nets] - 1) * $strap_pitch}]
            set diffusion_bottom $y_base
        }
        lassign [place_row $y_base $pieces $nets $gate_nets] top pad_top
        set y [expr {$top + $row_gap}]
    }
    lappend bands [list $band_bottom $diffusion_bottom $pad_top $top]
    set y [expr {$y + 2.5}]
}

# Tap rings: a substrate ring round the NMOS rows and an n-well ring round
# the PMOS rows. The straps cross them on metal2.
set ring_x0 [expr {$rows_x0 - $ring_margin}]
set ring_x1 [expr {$row_right + $ring_margin}]
lassign [lindex $bands 0] strap_bottom diffusion_bottom pad_top top
set n_ring [list [expr {$strap_bottom - 0.8}] [expr {$pad_top + $ring_margin}]]
box values ${ring_x0}um [lindex $n_ring 0]um ${ring_x1}um [lindex $n_ring 1]um
kit_draw subconn_guard_draw
lassign [lindex $bands 1] strap_bottom diffusion_bottom pad_top top
set p_ring [list [expr {$diffusion_bottom - $ring_margin}] [expr {$top + 0.8}]]
box values ${ring_x0}um [lindex $p_ring 0]um ${ring_x1}um [lindex $p_ring 1]um
kit_draw nwell_draw

# ring ties, on the rings' west sides beyond the rows' straps
foreach {net y} [list VSS [lindex $n_ring 0] VDD [lindex $p_ring 1]] {
    set x [expr {$ring_x0 + 1.0}]
    box values [expr {$x - 0.3}]um [expr {$y - 0.085}]um [expr {$x + 0.3}]um [expr {$y + 0.085}]um
    kit_draw mcon_draw
    paint_box metal1 [expr {$x - 0.4}] [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}]
    via via1 $x $y $via1_half
    lappend straps [list $net $y [list $x]]
}

# Straps run west to their net's trunk.
foreach strap $straps {
    lassign $strap net y points
    if {[info exists trunk_x($net)]} {
        set x0 $trunk_x($net)
        via via2 $x0 $y $via2_half
        lappend trunk_points($net) $y
    } else {
        set x0 [lindex $points 0]
    }
    paint_box metal2 [expr {$x0 - $strap_half}] [expr {$y - $strap_half}] \
        [expr {[lindex $points end] + $strap_half}] [expr {$y + $strap_half}]
}

# VOCM divider. RCMT is twelve segments and RCMB thirteen, all of one
# length, alternating from an RCMB segment at each side and with a dummy
# beyond it, so the ratio is 13/25 = 0.52 whatever the sheet and end
# resistance. RCMT ends on VDD and VOCM, RCMB on VOCM and VSS.
set segment_length 15.38
device bias_divider sky130_fd_pr__res_high_po_0p35 [dict create w 0.35 l $segment_length nx 27 guard 0]
load bias
units microns
set divider_pads [lsort -real -index 0 [mag_rects bias_divider metal1]]
set divider_x1 [expr {$trunk_x(VSS) - 3.0}]
set pad_tops {}
set pad_x {}
foreach rect [mag_rects bias_divider xpolycontact] {
    lassign $rect x0 y0 x1 y1
    lappend pad_x [expr {($x0 + $x1) / 2.0}]
    if {$y0 > 0} {
        set contact_top $y1
        set contact_bottom $y0
    }
}
set pad_x [lsort -real -unique $pad_x]
set divider_origin_x [expr {$divider_x1 - [lindex $pad_x end] - 1.5}]
set divider_origin_y [expr {[lindex $n_ring 0] + $contact_top + 5.0}]
getcell bias_divider child 0 0 parent ${divider_origin_x}um ${divider_origin_y}um
select clear

set pad_centre [expr {($contact_top + $contact_bottom) / 2.0}]
set top_pad [expr {$divider_origin_y + $pad_centre}]
set bottom_pad [expr {$divider_origin_y - $pad_centre}]
set pad_edge [expr {$contact_top - $pad_centre + 0.06}]
proc segment_x {segment} {
    global pad_x divider_origin_x
    return [expr {[lindex $pad_x $segment] + $divider_origin_x}]
}

# Links: RCMT on metal1 jumpers beyond the pads, RCMB on metal2 over them.
set jumper_offset [expr {$pad_edge + 0.6}]
proc pad_y {end} {
    global top_pad bottom_pad
    return [expr {$end eq "top" ? $top_pad : $bottom_pad}]
}
proc chain {segments kind} {
    global jumper_offset via1_half strap_half
    set end top
    foreach from [lrange $segments 0 end-1] to [lrange $segments 1 end] {
        set y [pad_y $end]
        set x0 [segment_x $from]
        set x1 [segment_x $to]
        if {$kind eq "metal1"} {
            set jumper [expr {$end eq "top" ? $y + $jumper_offset : $y - $jumper_offset}]
            foreach x [list $x0 $x1] {
                paint_box metal1 [expr {$x - 0.15}] [expr {min($y, $jumper) - 0.15}] \
                    [expr {$x + 0.15}] [expr {max($y, $jumper) + 0.15}]
            }
            paint_box metal1 [expr {min($x0, $x1) - 0.15}] [expr {$jumper - 0.15}] \
                [expr {max($x0, $x1) + 0.15}] [expr {$jumper + 0.15}]
        } else {
            pad_via1 $x0 $y
            pad_via1 $x1 $y
            paint_box metal2 [expr {min($x0, $x1) - $strap_half}] [expr {$y - $strap_half}] \
                [expr {max($x0, $x1) + $strap_half}] [expr {$y + $strap_half}]
        }
        set end [expr {$end eq "top" ? "bottom" : "top"}]
    }
}
set top_segments {}
set bottom_segments {}
for {set segment 1} {$segment <= 25} {incr segment} {
    if {$segment % 2} {
        set bottom_segments [linsert $bottom_segments 0 $segment]
    } else {
        lappend top_segments $segment
    }
}
chain $top_segments metal1
chain $bottom_segments metal2

# Terminal lines under the bank: VOCM, then VSS, then VDD.
set line_y(VOCM) [expr {$bottom_pad - $jumper_offset - 1.0}]
set line_y(VSS) [expr {$line_y(VOCM) - $strap_pitch}]
set line_y(VDD) [expr {$line_y(VSS) - $strap_pitch}]
proc drop {segment net layer} {
    global line_y bottom_pad via1_half
    set x [segment_x $segment]
    set y $line_y($net)
    if {$layer eq "metal1"} {
        paint_box metal1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] $bottom_pad
        via via1 $x $y $via1_half
    } else {
        pad_via1 $x $bottom_pad
        paint_box metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $bottom_pad
    }
    return $x
}
set line_x0(VDD) [drop [lindex $top_segments 0] VDD metal1]
set line_x0(VOCM) [drop [lindex $top_segments end] VOCM metal1]
drop [lindex $bottom_segments 0] VOCM metal2

# Dummies shorted end to end and tied to VSS, with RCMB's far end.
foreach segment {0 26} {
    set x [segment_x $segment]
    paint_box metal1 [expr {$x - 0.15}] $bottom_pad [expr {$x + 0.15}] $top_pad
    drop $segment VSS metal1
}
set line_x0(VSS) [segment_x 0]
paint_box metal1 [expr {[segment_x 0] - 0.15}] [expr {$top_pad - 0.3}] [expr {[segment_x 1] + 0.15}] \
    [expr {$top_pad + 0.3}]

# Substrate ring round the bank, tied to VSS where that line leaves it.
set bank_ring_x0 [expr {[segment_x 0] - 1.2}]
set bank_ring_x1 [expr {[segment_x 26] + 1.2}]
set bank_ring_y0 [expr {$line_y(VDD) - 0.8}]
set bank_ring_y1 [expr {$top_pad + $jumper_offset + 1.0}]
box values ${bank_ring_x0}um ${bank_ring_y0}um ${bank_ring_x1}um ${bank_ring_y1}um
kit_draw subconn_guard_draw
box values [expr {$bank_ring_x1 - 0.085}]um [expr {$line_y(VSS) - 0.3}]um \
    [expr {$bank_ring_x1 + 0.085}]um [expr {$line_y(VSS) + 0.3}]um
kit_draw mcon_draw vert
paint_box metal1 [expr {$bank_ring_x1 - 0.2}] [expr {$line_y(VSS) - 0.4}] \
    [expr {$bank_ring_x1 + 0.2}] [expr {$line_y(VSS) + 0.4}]
via via1 $bank_ring_x1 $line_y(VSS) $via1_half

# Lines out east. VSS reaches its trunk on metal2, the first trunk; VDD and
# VOCM hop over it on metal4.
proc hop {net x y} {
    global trunk_x via2_half via3_half trunk_points
    via via2 $x $y $via2_half
    paint_box metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.8}] [expr {$y + 0.2}]
    set x [expr {$x + 0.6}]
    via via3 $x $y $via3_half
    paint_box metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$trunk_x($net) + 0.3}] [expr {$y + 0.3}]
    via via3 $trunk_x($net) $y $via3_half
    paint_box metal3 [expr {$trunk_x($net) - 0.25}] [expr {$y - 0.25}] \
        [expr {$trunk_x($net) + 0.25}] [expr {$y + 0.25}]
    lappend trunk_points($net) $y
}
set hop_x [expr {$bank_ring_x1 + 1.0}]
foreach net {VOCM VSS VDD} {
    set y $line_y($net)
    if {$net eq "VSS"} {
        set x1 $trunk_x(VSS)
        via via2 $x1 $y $via2_half
        lappend trunk_points(VSS) $y
    } else {
        set x1 $hop_x
        hop $net $hop_x $y
    }
    paint_box metal2 [expr {$line_x0($net) - $strap_half}] [expr {$y - $strap_half}] \
        [expr {$x1 + $strap_half}] [expr {$y + $strap_half}]
}

# Bypass caps above the bank, flipped so that the bottom plate's strip is
# on the west. Bottom plates join the VSS trunk on metal3 and top plates
# their own trunks on metal4.
device bias_bypass sky130_fd_pr__cap_mim_m3_1 {w 10 l 10}
load bias
units microns
lassign [lindex [mag_rects bias_bypass mimcapcontact] 0] top_x0 top_y0 top_x1 top_y1
set plate_x0 1e9
set plate_x1 -1e9
set plate_y0 1e9
set plate_y1 -1e9
foreach rect [mag_rects bias_bypass metal3] {
    lassign $rect x0 y0 x1 y1
    set plate_x0 [expr {min($plate_x0, $x0)}]
    set plate_x1 [expr {max($plate_x1, $x1)}]
    set plate_y0 [expr {min($plate_y0, $y0)}]
    set plate_y1 [expr {max($plate_y1, $y1)}]
}
set cap_x [expr {$trunk_x(VSS) - 1.5 + $plate_x0}]
set cap_y [expr {$bank_ring_y1 + 1.5 - $plate_y0}]
foreach {name net} {CCM VOCM CBN VBN} {
    getcell bias_bypass child 0 0 parent ${cap_x}um ${cap_y}um
    sideways
    identify $name
    select clear

    # bottom plate east edge to the trunk
    set y [expr {$cap_y + ($plate_y0 + $plate_y1) / 2.0}]
    paint_box metal3 [expr {$cap_x - $plate_x0 - 0.5}] [expr {$y - 1.0}] [expr {$trunk_x(VSS) + $trunk_half}] \
        [expr {$y + 1.0}]
    lappend trunk_points(VSS) $y

    # top plate east edge to its trunk
    set x [expr {$cap_x - $top_x0 - 0.4}]
    paint_box metal4 [expr {$x - 0.5}] [expr {$y - 0.3}] [expr {$trunk_x($net) + 0.3}] [expr {$y + 0.3}]
    via via3 $trunk_x($net) $y $via3_half
    paint_box metal3 [expr {$trunk_x($net) - 0.25}] [expr {$y - 0.25}] \
        [expr {$trunk_x($net) + 0.25}] [expr {$y + 0.25}]
    lappend trunk_points($net) $y
    set cap_y [expr {$cap_y + $plate_y1 - $plate_y0 + 1.5}]
}

# trunks over every strap of their net
foreach net $trunk_nets {
    set ys [lsort -real $trunk_points($net)]
    set x $trunk_x($net)
    paint_box metal3 [expr {$x - $trunk_half}] [expr {[lindex $ys 0] - $trunk_half}] \
        [expr {$x + $trunk_half}] [expr {[lindex $ys end] + $trunk_half}]
    set trunk_span($net) [list [lindex $ys 0] [lindex $ys end]]
}

# ports, in the schematic's order, on the trunks' south ends
set port_index 1
foreach net {IBIAS SPEED VOCM VBN VCN VBP VCP VDD VSS} {
    set x $trunk_x($net)
    set y [lindex $trunk_span($net) 0]
    box values [expr {$x - $trunk_half}]um [expr {$y - $trunk_half}]um [expr {$x + $trunk_half}]um \
        [expr {$y + $trunk_half}]um
    label $net c metal3
    port make $port_index
    incr port_index
}

select top cell
save bias
gds write bias.gds
quit -noprompt
