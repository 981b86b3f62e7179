# Folded-cascode OTA of the integrator: interdigitated rows, mirror-symmetric about x = 0

set out_dir build/layout
if {[info exists env(LAYOUT_DIR)]} {
    set out_dir $env(LAYOUT_DIR)
}
file mkdir $out_dir
cd $out_dir

# start from empty cells, since load would read the last run's views
file delete {*}[glob -nocomplain *.mag]

# routing, um
set strap_width 0.4
set strap_margin 0.45
set gate_strap_pitch 0.8
set gate_strap_gap 0.7
set via1_size 0.26
set via2_size 0.28
set trunk_width 0.6
set piece_gap 0.4
set row_gap 1.2
set ring_gap 0.8
set ring_width 0.9
set group_gap 1.6
set nwell_margin 0.4
set band_offset 1.05
set band_space 1.5
set trunk_x {SINK 1.0 OUT 2.5 FOLD 4.0}

# stripes and gate pads as the kit's generator draws them, um
set stripe_half 0.115
set stripe_space 0.29
set pad_inset 0.165
set pad_height 0.23

# Piece kinds: device, finger width, length and fingers. Every pair member is
# split into pieces of one kind, so the pieces of a pair alternate in a row.
set kinds {
    input    {sky130_fd_pr__nfet_01v8_lvt 5 0.5 4}
    tail     {sky130_fd_pr__nfet_01v8 4 1 4}
    source   {sky130_fd_pr__pfet_01v8_lvt 10 2 4}
    pcascode {sky130_fd_pr__pfet_01v8_lvt 10 1 4}
    ncascode {sky130_fd_pr__nfet_01v8 5 0.5 2}
    sink     {sky130_fd_pr__nfet_01v8 4 1 2}
}

proc paint_box {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via {layer x y size} {
    set half [expr {$size / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stripes are narrower than a via, so each via gets a taller metal1 pad.
proc stripe_via {x y} {
    global via1_size
    set half [expr {$via1_size / 2.0}]
    paint_box metal1 [expr {$x - $half}] [expr {$y - $half - 0.04}] [expr {$x + $half}] [expr {$y + $half + 0.04}]
    via via1 $x $y $via1_size
}

# kit device with gate contacts on top only, and its outline
proc device {name type params} {
    global geometry
    load $name -silent

    # The generators scale their shapes by the current units, so they must
    # run in Magic's default units.
    units default
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    save $name
    units microns
    select top cell
    set outline [select bbox]
    box values {*}$outline
    select area metal1
    set geometry($name) [list {*}$outline {*}[select bbox] \
        [dict get $params l] [dict get $params nf] [dict get $params w]]
    select clear
}

# pieces and their single-finger dummies
foreach {kind spec} $kinds {
    lassign $spec type width length fingers
    device ota_$kind $type [dict create w $width l $length nf $fingers guard 0 topc 1 botc 0]
    device ota_${kind}_dummy $type [dict create w $width l $length nf 1 guard 0 topc 1 botc 0]
}

load ota -silent
units microns

# Rows are placed centred on x = 0 with their stripe bottoms on one line. A
# piece is {kind drain gate source}, a dummy {kind rail}. Straps on metal2
# cross the stripes, spread over the finger width, one per net in the order
# given. Gate straps lie above the row, where VSS is a shield strap.
set placed {}
set straps {}
proc place_row {y_base pieces nets gate_nets} {
    global geometry piece_gap strap_width strap_margin gate_strap_pitch gate_strap_gap via1_size
    global stripe_half stripe_space pad_inset pad_height placed straps

    # piece outlines and row width
    set total 0.0
    set cells {}
    foreach piece $pieces {
        if {[llength $piece] == 2} {
            set cell ota_[lindex $piece 0]_dummy
        } else {
            set cell ota_[lindex $piece 0]
        }
        lappend cells $cell
        lassign $geometry($cell) x0 y0 x1 y1
        set total [expr {$total + $x1 - $x0}]
    }
    set total [expr {$total + $piece_gap * ([llength $pieces] - 1)}]

    # strap heights
    set finger_width 1e9
    set pad_top -1e9
    foreach cell $cells {
        lassign $geometry($cell) x0 y0 x1 y1 mx0 my0 mx1 my1 length fingers width
        set finger_width [expr {min($finger_width, $width)}]
        set pad_top [expr {max($pad_top, $my1 - $my0)}]
    }
    set count [llength $nets]
    set step [expr {($finger_width - 2 * $strap_margin) / max(1, $count - 1)}]
    set index 0
    foreach net $nets {
        set strap_y($net) [expr {$y_base + $strap_margin + $index * $step}]
        incr index
    }
    set index 0
    set shields {}
    foreach net $gate_nets {
        set y [expr {$y_base + $pad_top + $gate_strap_gap + $index * $gate_strap_pitch}]
        if {$net eq "VSS"} {
            lappend shields $y
        } else {
            set strap_y($net) $y
        }
        incr index
    }

    # pieces, stripes to straps, gates to gate straps
    set x [expr {-$total / 2.0}]
    foreach piece $pieces cell $cells {
        lassign $geometry($cell) x0 y0 x1 y1 mx0 my0 mx1 my1 length fingers
        set origin_x [expr {$x - $x0}]
        set origin_y [expr {$y_base - $my0}]
        getcell $cell child 0 0 parent ${origin_x}um ${origin_y}um
        lappend placed [list $cell [expr {$x}] [expr {$y0 + $origin_y}] [expr {$x + $x1 - $x0}] [expr {$y1 + $origin_y}]]
        set first [expr {$origin_x + $mx0 + $stripe_half}]
        set pitch [expr {$length + $stripe_space}]
        set last [expr {$first + $fingers * $pitch}]
        set pad_y0 [expr {$origin_y + $my1 - $pad_height}]
        set pad_y1 [expr {$origin_y + $my1}]
        if {[llength $piece] == 2} {

            # dummy: gate, source and drain shorted on metal1 to the rail
            set rail [lindex $piece 1]
            paint_box metal1 [expr {$first - $stripe_half}] [expr {$pad_y0 - 0.5}] \
                [expr {$last + $stripe_half}] $pad_y1
            for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
                stripe_via [expr {$first + $stripe * $pitch}] $strap_y($rail)
            }
            lappend ends($rail) [expr {$first - $stripe_half}] [expr {$last + $stripe_half}]
        } else {
            lassign $piece kind drain gate source
            for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
                set net [expr {$stripe % 2 ? $drain : $source}]
                set stripe_x [expr {$first + $stripe * $pitch}]
                stripe_via $stripe_x $strap_y($net)
                lappend ends($net) [expr {$stripe_x - 0.2}] [expr {$stripe_x + 0.2}]
            }

            # gate pads joined, and a stub up to the gate strap
            paint_box metal1 [expr {$first + $pad_inset}] $pad_y0 [expr {$last - $pad_inset}] $pad_y1
            set centre [expr {($first + $last) / 2.0}]
            set half_via [expr {$via1_size / 2.0}]
            paint_box metal1 [expr {$centre - $half_via}] $pad_y0 [expr {$centre + $half_via}] \
                [expr {$strap_y($gate) + $half_via + 0.06}]
            via via1 $centre $strap_y($gate) $via1_size
            lappend ends($gate) [expr {$centre - 0.2}] [expr {$centre + 0.2}]
        }
        set x [expr {$x + $x1 - $x0 + $piece_gap}]
    }

    # Straps span the whole row, so that the trunks can meet them anywhere.
    # The input gates are the exception: theirs stay short.
    set row_x0 [tcl::mathfunc::min {*}[concat {*}[lmap {net span} [array get ends] {set span}]]]
    set row_x1 [tcl::mathfunc::max {*}[concat {*}[lmap {net span} [array get ends] {set span}]]]
    foreach net [array names ends] {
        if {$net in {INM INP}} {
            lappend straps [list $net $strap_y($net) \
                [tcl::mathfunc::min {*}$ends($net)] [tcl::mathfunc::max {*}$ends($net)]]
        } else {
            lappend straps [list $net $strap_y($net) $row_x0 $row_x1]
        }
    }
    foreach y $shields {
        lappend straps [list VSS $y $row_x0 $row_x1]
    }
    return [expr {$y_base + $pad_top + $gate_strap_gap + max(0, [llength $gate_nets] - 1) * $gate_strap_pitch}]
}

# Rows, bottom up. Every row reads the same from either end with A and B
# kept, so each net is symmetric about x = 0 by itself (A B B A). The folding
# sources take two such rows, the second B A A B, to centre both in y as well.
set sink_row {
    {sink VSS} {sink SINKP CMFB VSS} {sink SINKN CMFB VSS} {sink SINKN CMFB VSS} {sink SINKP CMFB VSS} {sink VSS}
}
set ncascode_row {
    {ncascode VSS} {ncascode OUTP VCN SINKP} {ncascode OUTN VCN SINKN} {ncascode OUTN VCN SINKN}
    {ncascode OUTP VCN SINKP} {ncascode VSS}
}
set pcascode_row {
    {pcascode VDD} {pcascode OUTP VCP FOLDP} {pcascode OUTN VCP FOLDN} {pcascode OUTN VCP FOLDN}
    {pcascode OUTP VCP FOLDP} {pcascode VDD}
}
set source_row_a {
    {source VDD} {source FOLDP VBP VDD} {source FOLDN VBP VDD} {source FOLDN VBP VDD}
    {source FOLDP VBP VDD} {source VDD}
}
set source_row_b {
    {source VDD} {source FOLDN VBP VDD} {source FOLDP VBP VDD} {source FOLDP VBP VDD}
    {source FOLDN VBP VDD} {source VDD}
}

# Input pair as A B B A with dummies, the tail split in two halves outside
# them. INP takes the inner pieces and INM the outer ones, so each gate strap
# only spans its own pieces and neither stub crosses the other strap. A VSS
# strap between INM and VBN keeps the bias line off the summing node.
set input_row {
    {tail TAIL VBN VSS} {input VSS} {input FOLDP INM TAIL} {input FOLDN INP TAIL}
    {input FOLDN INP TAIL} {input FOLDP INM TAIL} {input VSS} {tail TAIL VBN VSS}
}

# extent of the cells placed since a given index
proc extent {from} {
    global placed
    set x0 1e9
    set y0 1e9
    set x1 -1e9
    set y1 -1e9
    foreach entry [lrange $placed $from end] {
        lassign $entry cell cx0 cy0 cx1 cy1
        set x0 [expr {min($x0, $cx0)}]
        set y0 [expr {min($y0, $cy0)}]
        set x1 [expr {max($x1, $cx1)}]
        set y1 [expr {max($y1, $cy1)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# Groups of rows, each in its own tap ring: the NMOS cascodes at the bottom,
# the PMOS above them and the input pair on top. The outputs then stay between
# the two cascode rows, far from the summing nodes, and the folding nodes run
# straight up from the PMOS cascodes to the input pair.
set ring_clearance [expr {$ring_gap + $ring_width + $group_gap + $ring_width + $ring_gap}]
set groups {}
set y 0.0
foreach {name tap rows} [list \
        nmos p [list $sink_row {VSS SINKP SINKN} {CMFB} $ncascode_row {SINKP SINKN VSS OUTP OUTN} {VCN}] \
        pmos n [list $pcascode_row {OUTP OUTN VDD FOLDP FOLDN} {VCP} \
            $source_row_a {VDD FOLDP FOLDN} {VBP} $source_row_b {VDD FOLDP FOLDN} {VBP}] \
        input p [list $input_row {VSS TAIL FOLDP FOLDN} {INP INM VSS VBN}]] {
    set first [llength $placed]
    set bands {}
    foreach {row nets gate_nets} $rows {
        if {$tap eq "n" && [llength $placed] > $first} {

            # The PMOS rows are wider than latch-up allows from the ring
            # alone (LU.3, 15 um), so an n-tap line runs between them.
            lappend bands [expr {$top + $band_offset}]
            set y [expr {$y + $band_space}]
        }
        set top [place_row $y $row $nets $gate_nets]
        set y [expr {$top + $row_gap}]
    }
    lassign [extent $first] x0 y0 x1 y1
    set y1 [expr {max($y1, $top + $strap_width / 2.0)}]
    lappend groups [list $name $tap $y0 $y1 $bands]
    set y [expr {$y1 + $ring_clearance + 0.4}]
}

# Tap rings share their x extent, so rails, bias straps and VSS trunks meet
# every ring at the same columns.
lassign [extent 0] x0 y0 x1 y1
set inner [expr {max(-$x0, $x1) + $ring_gap}]
set outer [expr {$inner + $ring_width}]
set band [expr {($inner + $outer) / 2.0}]

# tap line along a centre line, every layer at its own width
proc tap_line {tap x0 y0 x1 y1} {
    global ring_width
    foreach {layer width} [list ${tap}subdiff $ring_width ${tap}subdiffcont 0.17 locali 0.45 viali 0.17 metal1 0.6] {
        set half [expr {$width / 2.0}]
        paint_box $layer [expr {$x0 - $half}] [expr {$y0 - $half}] [expr {$x1 + $half}] [expr {$y1 + $half}]
    }
}

foreach group $groups {
    lassign $group name tap y0 y1 bands
    set bottom [expr {$y0 - $ring_gap - $ring_width / 2.0}]
    set top [expr {$y1 + $ring_gap + $ring_width / 2.0}]
    set ring($name) [list $bottom $top]
    tap_line $tap -$band $bottom $band $bottom
    tap_line $tap -$band $top $band $top
    tap_line $tap -$band $bottom -$band $top
    tap_line $tap $band $bottom $band $top
    foreach y $bands {
        tap_line $tap -$band $y $band $y
    }
    if {$tap eq "n"} {
        set margin [expr {$ring_width / 2.0 + $nwell_margin}]
        paint_box nwell [expr {-$band - $margin}] [expr {$bottom - $margin}] \
            [expr {$band + $margin}] [expr {$top + $margin}]
    }
}

# Straps. Bias straps run out to the block's sides, and rails end on the ring
# with a via at each side.
set edge_nets {CMFB VCN VCP VBP VBN}
set half_strap [expr {$strap_width / 2.0}]
foreach strap $straps {
    lassign $strap net y x0 x1
    if {$net in $edge_nets} {
        set x0 -$outer
        set x1 $outer
    } elseif {$net in {VSS VDD}} {
        set x0 [expr {-$band - $via1_size / 2.0}]
        set x1 [expr {$band + $via1_size / 2.0}]
        via via1 -$band $y $via1_size
        via via1 $band $y $via1_size
    }
    paint_box metal2 $x0 [expr {$y - $half_strap}] $x1 [expr {$y + $half_strap}]
    lappend strap_at($net) [list $y $x0 $x1]
}

# metal3 trunk over every strap of a net
proc trunk {net x} {
    global strap_at trunk_width via2_size
    set ys {}
    foreach strap $strap_at($net) {
        lassign $strap y x0 x1
        if {$x - $trunk_width / 2.0 < $x0 || $x + $trunk_width / 2.0 > $x1} {
            error "trunk of $net at $x misses its strap at $y from $x0 to $x1"
        }
        via via2 $x $y $via2_size
        lappend ys $y
    }
    set half [expr {$trunk_width / 2.0}]
    paint_box metal3 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - $half}] \
        [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + $half}]
}

# P nets left of the axis, N nets mirrored on the right
foreach {net x} $trunk_x {
    trunk ${net}P -$x
    trunk ${net}N $x
}
trunk VBP 0.0

# VSS rings joined on metal3 over both sides of the PMOS ring
lassign $ring(nmos) low_bottom low_top
lassign $ring(input) high_bottom high_top
foreach x [list -$band $band] {
    foreach y [list $low_top $high_bottom] {
        via via1 $x $y $via1_size
        via via2 $x $y $via2_size
        paint_box metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    paint_box metal3 [expr {$x - $trunk_width / 2.0}] [expr {$low_top - 0.3}] \
        [expr {$x + $trunk_width / 2.0}] [expr {$high_bottom + 0.3}]
}

# ports, in the schematic's order
set port_index 1
proc port_label {name layer x0 y0 x1 y1} {
    global port_index
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $port_index
    incr port_index
}
proc strap_end {net} {
    global strap_at half_strap
    lassign [lindex $strap_at($net) 0] y x0 x1
    return [list $x0 [expr {$y - $half_strap}] [expr {$x0 + 0.4}] [expr {$y + $half_strap}]]
}
port_label INM metal2 {*}[strap_end INM]
port_label INP metal2 {*}[strap_end INP]
set x [dict get $trunk_x OUT]
foreach net {OUTP OUTN} x [list -$x $x] {
    set y [lindex [lindex $strap_at($net) 0] 0]
    port_label $net metal3 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
}
foreach net {CMFB VBN VCN VBP VCP} {
    port_label $net metal2 {*}[strap_end $net]
}
lassign $ring(pmos) bottom top
port_label VDD metal1 [expr {-$band - 0.3}] $bottom [expr {-$band + 0.3}] [expr {$bottom + 0.6}]
lassign $ring(nmos) bottom top
port_label VSS metal1 [expr {-$band - 0.3}] $bottom [expr {-$band + 0.3}] [expr {$bottom + 0.6}]

select top cell
save ota
gds write ota.gds
quit -noprompt
