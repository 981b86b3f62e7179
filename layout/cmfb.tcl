# Switched-capacitor CMFB: four MIM units in a mirrored row, eleven transmission gates below

set out_dir build/layout
if {[info exists env(LAYOUT_DIR)]} {
    set out_dir $env(LAYOUT_DIR)
}
file mkdir $out_dir
cd $out_dir

# start from empty cells, since load would read the last run's views
file delete {*}[glob -nocomplain *.mag]

# Capacitor row, um. The row sits 1.34 um of capm clear of the shield's m3
# below it (capm.11), hence the height.
set unit_side 6
set unit_pitch 9.4
set unit_y 17.8

# switch rows, um: nfet diffusion tops on y = 0, pfet diffusion bottoms on pfet_floor
set column_pitch 2.2
set centre_offset 0.8
set pfet_floor 5.1
set strip_inset 0.145
set bar_half 0.13
set tie_x 13.5
set nfet_tie_y0 -3.0
set nfet_tie_y1 0.7
set pfet_tie_y0 4.4
set pfet_tie_y1 10.3

# m2 tracks, um: nets between the rows, gate buses outside them
set track_half 0.2
set track_y {VOCM 1.5 OUTP 2.3 OUTN 2.3 VBN 2.3 RPT 3.1 RNT 3.1 CMFB 3.1 RPB 3.9 RNB 3.9}
set gate_y {P1 -3.8 P2 -4.6 RST -5.4 P1B 11.1 P2B 11.9 RSTB 12.7}
set bus_x 12.5

# The plate drops to the tracks cross the pfet row and its gate buses, so a
# VSS shield on m3 lies between them and keeps P1B, P2B and RSTB off CMFB.
set shield_y0 4.6
set shield_y1 13.3
set shield_x 13.8

set via_half 0.13
set via2_half 0.14
set via3_half 0.16
set drop_half 0.3

proc paint_box {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# The kit's contact procs read the box in internal units.
proc kit_draw {command args} {
    units internal
    sky130::$command {*}$args
    units microns
}

proc draw_via {kind x y half} {
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    kit_draw ${kind}_draw
}

proc layer_bbox {layer} {
    select top cell
    lassign [select bbox] x0 y0 x1 y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    select area $layer
    set result [select bbox]
    select clear
    return $result
}

proc device {name type params} {
    load $name -silent
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    save $name
}

# Devices. Gate contacts face away from the gap between the rows, so the
# source and drain strips can run straight across it.
set mos {
    nfet_switch sky130_fd_pr__nfet_01v8_lvt {w 1 l 0.15 topc 0 botc 1}
    nfet_reset  sky130_fd_pr__nfet_01v8_lvt {w 2 l 0.15 topc 0 botc 1}
    pfet_switch sky130_fd_pr__pfet_01v8_lvt {w 2 l 0.35 topc 1 botc 0}
    pfet_reset  sky130_fd_pr__pfet_01v8_lvt {w 4 l 0.35 topc 1 botc 0}
}
foreach {kind type params} $mos {
    device cmfb_$kind $type [dict merge {nf 1 guard 0} $params]
}
device cmfb_unit sky130_fd_pr__cap_mim_m3_1 [dict create w $unit_side l $unit_side]

# The generators want the default units, the rest of the script microns.
units microns
foreach {kind type params} $mos {
    load cmfb_$kind
    set diff [expr {[string match n* $kind] ? "ndiff" : "pdiff"}]
    lassign [layer_bbox $diff] x0 diff_bottom($kind) x1 diff_top($kind)
    set strip($kind) [expr {$x1 - $strip_inset}]
}
load cmfb_unit
lassign [layer_bbox mimcapcontact] top_x0 top_y0 top_x1 top_y1
lassign [layer_bbox via3] contact_x0 contact_y0 contact_x1 contact_y1
lassign [layer_bbox metal3] plate_x0 plate_y0 plate_x1 plate_y1
set strip_x [expr {($contact_x0 + $contact_x1) / 2.0}]

load cmfb -silent

# Columns of the P half, west to east: name, n and p kind, gate, west and east net.
# The N half is their mirror image about x = 0, with OUTN, RNT and RNB.
# The reset of CMFB is split into two halves in parallel, so the middle is
# symmetric too.
set columns {
    MRP  reset  RST VOCM OUTP
    MSAP switch P2  VOCM RPT
    MSCP switch P1  RPT  OUTP
    MSBP switch P2  RPB  VBN
    MSDP switch P1  RPB  CMFB
    MRC  reset  RST VBN  CMFB
}

proc mirror_net {net} {
    return [string map {OUTP OUTN RPT RNT RPB RNB} $net]
}

# placement list: instance, x, n kind, p kind, gate, west net, east net
set index 0
set places {}
foreach {name size gate west east} $columns {
    set x [expr {($index - 5) * $column_pitch}]
    set n_kind nfet_$size
    set p_kind pfet_$size
    if {$name eq "MRC"} {
        # halves of W/2 either side of x = 0
        set n_kind nfet_switch
        set p_kind pfet_switch
        set x [expr {-$centre_offset}]
    }
    lappend places $name $x $n_kind $p_kind $gate $west $east
    if {$name eq "MRC"} {
        lappend places MRC_east [expr {-$x}] $n_kind $p_kind $gate $east $west
    } else {
        lappend places [string range $name 0 end-1]N [expr {-$x}] $n_kind $p_kind $gate \
            [mirror_net $east] [mirror_net $west]
    }
    incr index
}

# transistors and the strips that join each n and p pair
foreach {name x n_kind p_kind gate west east} $places {
    set n_y [expr {-$diff_top($n_kind)}]
    set p_y [expr {$pfet_floor - $diff_bottom($p_kind)}]
    getcell cmfb_$n_kind child 0 0 parent ${x}um ${n_y}um
    identify ${name}_nfet
    getcell cmfb_$p_kind child 0 0 parent ${x}um ${p_y}um
    identify ${name}_pfet
    select clear

    foreach side {-1 1} net [list $west $east] {
        set n_strip [expr {$x + $side * $strip($n_kind)}]
        set p_strip [expr {$x + $side * $strip($p_kind)}]
        set bar_x0 [expr {min($n_strip, $p_strip) - $bar_half}]
        set bar_x1 [expr {max($n_strip, $p_strip) + $bar_half}]
        paint_box metal1 $bar_x0 -0.1 $bar_x1 [expr {$pfet_floor + 0.1}]
        set bar_centre [expr {($bar_x0 + $bar_x1) / 2.0}]
        draw_via via1 $bar_centre [dict get $track_y $net] $via_half
        lappend track_points($net) $bar_centre
    }

    # gate stubs to the buses, nfet down and pfet up
    set n_gate_y [expr {[dict get $gate_y $gate] - $via_half - 0.05}]
    paint_box metal1 [expr {$x - $bar_half}] $n_gate_y [expr {$x + $bar_half}] \
        [expr {$n_y + $diff_bottom($n_kind) - 0.2}]
    draw_via via1 $x [dict get $gate_y $gate] $via_half
    set p_gate [string map {RST RSTB P1 P1B P2 P2B} $gate]
    set p_gate_y [expr {[dict get $gate_y $p_gate] + $via_half + 0.05}]
    paint_box metal1 [expr {$x - $bar_half}] [expr {$p_y + $diff_top($p_kind) + 0.2}] \
        [expr {$x + $bar_half}] $p_gate_y
    draw_via via1 $x [dict get $gate_y $p_gate] $via_half
}

# Capacitor row, west to east. The N half is flipped, and a dummy at each
# end gives every unit the same neighbours.
set units {DUMMY_W C2P C1P C1N C2N DUMMY_E}
# top plate first, as in the schematic
set unit_nets {C2P {RPT RPB} C1P {OUTP CMFB} C1N {OUTN CMFB} C2N {RNT RNB}}
set index 0
foreach unit $units {
    set x [expr {($index - 2.5) * $unit_pitch}]
    set flip [expr {$x > 0 ? -1 : 1}]
    getcell cmfb_unit child 0 0 parent ${x}um ${unit_y}um
    if {$flip < 0} {
        sideways
    }
    identify $unit
    select clear
    set unit_x($unit) $x
    set unit_flip($unit) $flip
    incr index
}

# Drops on m4 from each plate straight down to its m2 track. The top-plate
# drops sit on the plate's edge nearest the switches.
set drop_y [expr {$unit_y + $top_y0 + 0.2}]
foreach unit {C2P C1P C1N C2N} {
    lassign [dict get $unit_nets $unit] top bottom
    set x $unit_x($unit)
    set flip $unit_flip($unit)
    if {$unit in {C2P C2N}} {
        set top_drop [expr {$x + $flip * ($top_x1 - $drop_half)}]
    } else {
        set top_drop [expr {$x + $flip * ($top_x0 + $drop_half + 0.4)}]
    }
    set bottom_drop [expr {$x + $flip * $strip_x}]
    foreach net [list $top $bottom] drop [list $top_drop $bottom_drop] {
        set y [dict get $track_y $net]
        set landing [expr {$y - 0.6}]
        paint_box metal4 [expr {$drop - $drop_half}] [expr {$landing - $via3_half - 0.05}] \
            [expr {$drop + $drop_half}] $drop_y
        draw_via via3 $drop $landing $via3_half
        paint_box metal3 [expr {$drop - 0.2}] [expr {$landing - 0.2}] [expr {$drop + 0.2}] [expr {$y + 0.2}]
        draw_via via2 $drop $y $via2_half
        lappend track_points($net) $drop
    }
}

# m2 tracks over their own stretch only
foreach net [array names track_points] {
    set points [lsort -real $track_points($net)]
    set y [dict get $track_y $net]
    paint_box metal2 [expr {[lindex $points 0] - 0.3}] [expr {$y - $track_half}] \
        [expr {[lindex $points end] + 0.3}] [expr {$y + $track_half}]
    set track_span($net) [list [expr {[lindex $points 0] - 0.3}] [expr {[lindex $points end] + 0.3}]]
}

# gate buses
foreach {net y} $gate_y {
    paint_box metal2 -$bus_x [expr {$y - $track_half}] $bus_x [expr {$y + $track_half}]
}

# substrate ring round the nfets and n-well ring round the pfets
box values -${tie_x}um ${nfet_tie_y0}um ${tie_x}um ${nfet_tie_y1}um
kit_draw subconn_guard_draw
box values -${tie_x}um ${pfet_tie_y0}um ${tie_x}um ${pfet_tie_y1}um
kit_draw nwell_draw

# ring sides to metal1: VSS on the substrate ring, VDD on the well ring
foreach side {-1 1} {
    set x [expr {$side * $tie_x}]
    box values [expr {$x - 0.085}]um [expr {$nfet_tie_y0 + 0.5}]um [expr {$x + 0.085}]um [expr {$nfet_tie_y1 - 0.5}]um
    kit_draw mcon_draw vert
    paint_box metal1 [expr {$x - 0.2}] [expr {$nfet_tie_y0 + 0.4}] [expr {$x + 0.2}] [expr {$nfet_tie_y1 - 0.4}]
    box values [expr {$x - 0.085}]um [expr {$pfet_tie_y0 + 0.5}]um [expr {$x + 0.085}]um [expr {$pfet_tie_y1 - 0.5}]um
    kit_draw mcon_draw vert
    paint_box metal1 [expr {$x - 0.2}] [expr {$pfet_tie_y0 + 0.4}] [expr {$x + 0.2}] [expr {$pfet_tie_y1 - 0.4}]

    # VSS up to the shield
    draw_via via1 $x [expr {$nfet_tie_y0 + 0.8}] $via_half
    paint_box metal2 [expr {$x - 0.2}] [expr {$nfet_tie_y0 + 0.6}] [expr {$x + 0.2}] [expr {$nfet_tie_y0 + 2.0}]
    draw_via via2 $x [expr {$nfet_tie_y0 + 1.8}] $via2_half
    paint_box metal3 [expr {$x - 0.3}] [expr {$nfet_tie_y0 + 1.5}] [expr {$x + 0.3}] $shield_y0
}

# shield, with arms out to the dummies
paint_box metal3 -$shield_x $shield_y0 $shield_x $shield_y1
set row_x [expr {2.5 * $unit_pitch + $plate_x1}]
paint_box metal3 -$row_x [expr {$shield_y1 - 1.0}] $row_x $shield_y1

# Dummies: both plates on the shield. The top plate is bridged to the strip
# on m4 and the bottom plate runs down to the shield on m3.
foreach unit {DUMMY_W DUMMY_E} {
    set x $unit_x($unit)
    set flip $unit_flip($unit)
    set bridge_x0 [expr {$x + $flip * ($top_x1 - 0.2)}]
    set bridge_x1 [expr {$x + $flip * $strip_x}]
    paint_box metal4 [expr {min($bridge_x0, $bridge_x1)}] [expr {$unit_y - 1.0}] \
        [expr {max($bridge_x0, $bridge_x1)}] [expr {$unit_y + 1.0}]
    paint_box metal3 [expr {$x + $plate_x0}] [expr {$shield_y1 - 0.5}] [expr {$x + $plate_x1}] \
        [expr {$unit_y + $plate_y0 + 0.5}]
}

# ports
set port_index 1
proc port_label {name layer x0 y0 x1 y1} {
    global port_index
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $port_index
    incr port_index
}
proc track_label {name} {
    global track_span track_y track_half
    lassign $track_span($name) x0 x1
    set y [dict get $track_y $name]
    if {$name in {CMFB VBN}} {
        set x0 -0.2
        set x1 0.2
    } elseif {$x0 < 0} {
        set x1 [expr {$x0 + 0.4}]
    } else {
        set x0 [expr {$x1 - 0.4}]
    }
    port_label $name metal2 $x0 [expr {$y - $track_half}] $x1 [expr {$y + $track_half}]
}
foreach net {OUTP OUTN CMFB VOCM VBN} {
    track_label $net
}
foreach net {P1 P1B P2 P2B RST RSTB} {
    set y [dict get $gate_y $net]
    port_label $net metal2 -$bus_x [expr {$y - $track_half}] [expr {0.4 - $bus_x}] [expr {$y + $track_half}]
}

# refresh-capacitor plates, named for the start-up bench's initial conditions
foreach net {RPT RNT RPB RNB} {
    lassign $track_span($net) x0 x1
    set y [dict get $track_y $net]
    box values ${x0}um [expr {$y - $track_half}]um [expr {$x0 + 0.4}]um [expr {$y + $track_half}]um
    label $net c metal2
}
port_label VDD metal1 [expr {-$tie_x - 0.2}] [expr {$pfet_tie_y0 + 0.4}] [expr {0.2 - $tie_x}] [expr {$pfet_tie_y0 + 1.0}]
port_label VSS metal3 -$shield_x [expr {$shield_y1 - 1.0}] [expr {1.0 - $shield_x}] $shield_y1

select top cell
save cmfb
gds write cmfb.gds
quit -noprompt
