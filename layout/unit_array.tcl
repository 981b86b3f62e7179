# Unit capacitor array: 192 MIM units in a 12 x 16 common-centroid core with a dummy ring

set out_dir build/layout
if {[info exists env(LAYOUT_DIR)]} {
    set out_dir $env(LAYOUT_DIR)
}
file mkdir $out_dir
cd $out_dir

# start from empty cells, since load would read the last run's views
file delete {*}[glob -nocomplain *.mag]

# unit and grid, um
set unit_side 7
set pitch_x 10.4
set pitch_y 9.6
set columns 12
set rows 16

# routing, um
set spacing 0.4
set via3_m4_surround 0.08
set via2_size 0.28
set via4_size 1.18
set track_width 1.6
set track_offset 1.4
set track_space 1.6
set bus_width 3.0
set bottom_pitch 0.42
set bottom_bus_width 0.6
set bottom_bus_pitch 1.2
set bottom_bus_clearance 2.0
set via2_clearance 0.43
set guard_gap 0.3
set track_overhang 0.3
set tie_width 1.6
set via3_size 0.32

set bottom_nets {AH AL BH BL DP0 DP1 DP2 DP3 DP4 DPX DN0 DN1 DN2 DN3 DN4 DNX}
set expected {AH 32 AL 32 BH 32 BL 32 DP0 1 DP1 2 DP2 4 DP3 8 DP4 16 DPX 1 \
              DN0 1 DN1 2 DN2 4 DN3 8 DN4 16 DNX 1}

proc summing_node {net} {
    if {[string match B* $net] || [string match DP* $net]} {
        return SP
    }
    return SN
}

# A and B halves swap, as do the two DAC sides
proc partner {net} {
    switch -glob -- $net {
        AH {return BH}
        BH {return AH}
        AL {return BL}
        BL {return AL}
        DP* {return DN[string range $net 2 end]}
        DN* {return DP[string range $net 2 end]}
    }
}

proc paint_box {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc erase_box {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    erase $layer
}

# Upper left quadrant, top row first. Column 5 and the last row touch the centre.
# The upper right quadrant mirrors it with partners, and the lower half is its
# point reflection, so every group is centred on the middle of the core.
set quadrant {
    {AH  BH  AL  BL  AH  BH }
    {AL  BL  AH  BH  AL  BL }
    {BH  AH  BL  AL  BH  AH }
    {BL  AL  BH  AH  BL  AL }
    {AL  BL  DP4 DN4 DP4 DN4}
    {AH  BH  DN3 DP3 DN3 DP3}
    {BL  AL  DN4 DN2 DP2 DP4}
    {BH  AH  DP4 DN4 DP1 DP0}
}

set last_column [expr {$columns - 1}]
set last_row [expr {$rows - 1}]
set index 0
foreach line $quadrant {
    set row [expr {$last_row - $index}]
    for {set column 0} {$column < $columns / 2} {incr column} {
        set net [lindex $line $column]
        set place($column,$row) $net
        set place([expr {$last_column - $column}],$row) [partner $net]
        set place([expr {$last_column - $column}],[expr {$last_row - $row}]) $net
        set place($column,[expr {$last_row - $row}]) [partner $net]
    }
    incr index
}

# single units on the diagonals of the four centre cells
set centre_x [expr {$columns / 2}]
set centre_y [expr {$rows / 2}]
set place([expr {$centre_x - 1}],$centre_y) DP0
set place([expr {$centre_x - 1}],[expr {$centre_y - 1}]) DNX
set place($centre_x,$centre_y) DPX
set place($centre_x,[expr {$centre_y - 1}]) DN0

# counts and centroids
foreach {net count} $expected {
    set found($net) 0
    set sum_x($net) 0.0
    set sum_y($net) 0.0
}
foreach key [array names place] {
    lassign [split $key ,] column row
    set net $place($key)
    incr found($net)
    set sum_x($net) [expr {$sum_x($net) + $column - $last_column / 2.0}]
    set sum_y($net) [expr {$sum_y($net) + $row - $last_row / 2.0}]
}
foreach {net count} $expected {
    if {$found($net) != $count} {
        error "$net has $found($net) units, expected $count"
    }
}
foreach group {AH AL BH BL DP1 DP2 DP3 DP4 DN1 DN2 DN3 DN4 {DP0 DN0} {DPX DNX}} {
    set x 0.0
    set y 0.0
    foreach net $group {
        set x [expr {$x + $sum_x($net)}]
        set y [expr {$y + $sum_y($net)}]
    }
    if {abs($x) > 1e-9 || abs($y) > 1e-9} {
        error "centroid of $group is off the centre by ($x, $y) units"
    }
}

# unit cell: the kit's device, its top plate widened over the bottom plate's rim
load unit_array_mim -silent
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [dict create w $unit_side l $unit_side]]
units microns
select top cell
lassign [select bbox] plate_x0 plate_y0 plate_x1 plate_y1
select area mimcap
lassign [select bbox] cap_x0 cap_y0 cap_x1 cap_y1
box values ${cap_x0}um ${cap_y0}um ${cap_x1}um ${cap_y1}um
select area metal4
lassign [select bbox] top_x0 top_y0 top_x1 top_y1
select top cell
select area via3
lassign [select bbox] contact_x0 contact_y0 contact_x1 contact_y1
select clear

# The top plate's metal4 is widened to the bottom plate's north and south edges,
# so a summing-node track crossing a unit sees no bottom plate. It must not
# overhang them: 0.15 um past the edge coupled each bottom plate to its
# neighbours' top plates across the row gap (0.012 fF, 0.0002 LSB of INL).
set cover_x0 $top_x0
set cover_x1 $top_x1
set cover_y0 $plate_y0
set cover_y1 $plate_y1
paint_box metal4 $cover_x0 $cover_y0 $cover_x1 $cover_y1
save unit_array_mim

# summing-node tracks and bottom-plate via, relative to a unit
set cap_centre [expr {($cap_x0 + $cap_x1) / 2.0}]
set track_x(SP) [expr {$cap_centre - $track_offset - $track_width / 2.0}]
set track_x(SN) [expr {$cap_centre + $track_offset + $track_width / 2.0}]
set via2_x [expr {$cap_x1 + $via2_clearance}]

load unit_array -silent
units microns

# array edges, dummy ring included
set x_low [expr {-1.5 * $pitch_x}]
set x_high [expr {($columns + 0.5) * $pitch_x}]
set y_low [expr {-1.5 * $pitch_y}]
set y_high [expr {($rows + 0.5) * $pitch_y}]

# units, dummies where no group is placed
for {set row -1} {$row <= $rows} {incr row} {
    for {set column -1} {$column <= $columns} {incr column} {
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        getcell unit_array_mim child 0 0 parent ${x}um ${y}um
        if {[info exists place($column,$row)]} {
            identify $place($column,$row)_${column}_$row
        } else {
            identify dummy_${column}_$row
        }
    }
}
select clear

# VSS sheet on metal4 over the whole array. Dummies stay under it with both
# plates on VSS, and each unit gets a window around its top plate and contact.
set sheet_y0 [expr {$y_low - $track_space - $bus_width - 1.0}]
set sheet_y1 [expr {$y_high + $track_space + $bus_width + 1.0}]
set sheet_x1 [expr {$x_high + $tie_width + 1.0}]
paint_box metal4 $x_low $sheet_y0 $sheet_x1 $sheet_y1
foreach key [array names place] {
    lassign [split $key ,] column row
    set x [expr {$column * $pitch_x}]
    set y [expr {$row * $pitch_y}]
    erase_box metal4 [expr {$x + $cover_x0 - $spacing}] [expr {$y + $cover_y0 - $spacing}] \
        [expr {$x + $cover_x1 + $spacing}] [expr {$y + $cover_y1 + $spacing}]
    set margin [expr {$via3_m4_surround + $spacing}]
    erase_box metal4 [expr {$x + $contact_x0 - $margin}] [expr {$y + $contact_y0 - $margin}] \
        [expr {$x + $contact_x1 + $margin}] [expr {$y + $contact_y1 + $margin}]
}

# Summing nodes on metal5: an SP and an SN track over every column, each
# crossing every unit the same way, with SP joined to the north and SN to the south.
set half [expr {$track_width / 2.0}]
set bus_north [expr {$y_high + $track_space}]
set bus_south [expr {$y_low - $track_space}]
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $pitch_x}]
    paint_box metal5 [expr {$x + $track_x(SP) - $half}] $y_low \
        [expr {$x + $track_x(SP) + $half}] [expr {$bus_north + $bus_width}]
    paint_box metal5 [expr {$x + $track_x(SN) - $half}] [expr {$bus_south - $bus_width}] \
        [expr {$x + $track_x(SN) + $half}] $y_high
}
set bus_x0 [expr {$track_x(SP) - $half}]
set bus_x1 [expr {$last_column * $pitch_x + $track_x(SN) + $half}]
paint_box metal5 $bus_x0 $bus_north $bus_x1 [expr {$bus_north + $bus_width}]
paint_box metal5 $bus_x0 [expr {$bus_south - $bus_width}] $bus_x1 $bus_south

# top plate to its own track
set half_via [expr {$via4_size / 2.0}]
foreach key [array names place] {
    lassign [split $key ,] column row
    set x [expr {$column * $pitch_x + $track_x([summing_node $place($key)])}]
    set y [expr {$row * $pitch_y}]
    paint_box via4 [expr {$x - $half_via}] [expr {$y - $half_via}] \
        [expr {$x + $half_via}] [expr {$y + $half_via}]
}

# Bottom plates on metal2 under the plates: one track per net in every row,
# so each unit has every track below it and a via2 to its own.
set bus_east [expr {$x_low - $bottom_bus_clearance}]
set bus_west [expr {$bus_east - [llength $bottom_nets] * $bottom_bus_pitch}]
set half_track [expr {$via2_size / 2.0}]
set track_count [llength $bottom_nets]
for {set row 0} {$row < $rows} {incr row} {
    for {set track 0} {$track < $track_count} {incr track} {
        set y [expr {$row * $pitch_y + ($track - ($track_count - 1) / 2.0) * $bottom_pitch}]
        set track_y($row,[lindex $bottom_nets $track]) $y
        paint_box metal2 [expr {$bus_west - $track_overhang}] [expr {$y - $half_track}] \
            [expr {$columns * $pitch_x}] [expr {$y + $half_track}]
    }
}

# bottom plate to its own track
foreach key [array names place] {
    lassign [split $key ,] column row
    set x [expr {$column * $pitch_x + $via2_x}]
    set y $track_y($row,$place($key))
    paint_box via2 $x [expr {$y - $half_track}] [expr {$x + $via2_size}] [expr {$y + $half_track}]
}

# VSS metal2 between the rows keeps the outer tracks from seeing the summing
# nodes through the row gaps. It joins the sheet east of the array.
set track_edge [expr {($track_count - 1) / 2.0 * $bottom_pitch + $half_track}]
set tie_x $x_high
for {set row -1} {$row < $rows} {incr row} {
    set y0 [expr {$row * $pitch_y + $track_edge + $guard_gap}]
    set y1 [expr {($row + 1) * $pitch_y - $track_edge - $guard_gap}]
    set y [expr {($y0 + $y1) / 2.0}]
    paint_box metal2 [expr {$bus_west - $track_overhang}] $y0 [expr {$tie_x + $tie_width}] $y1
    paint_box metal3 $tie_x [expr {$y - 0.4}] [expr {$tie_x + $tie_width}] [expr {$y + 0.4}]
    paint_box via2 [expr {$tie_x + 0.1}] [expr {$y - $half_track}] \
        [expr {$tie_x + 0.1 + $via2_size}] [expr {$y + $half_track}]
    set x [expr {$tie_x + $tie_width - 0.1 - $via3_size}]
    paint_box via3 $x [expr {$y - $via3_size / 2.0}] [expr {$x + $via3_size}] [expr {$y + $via3_size / 2.0}]
}

# bottom-plate buses on metal3, west of the array
set half_bus [expr {$bottom_bus_width / 2.0}]
set bus_y0 [expr {$track_y(0,[lindex $bottom_nets 0]) - 1.0}]
set bus_y1 [expr {$track_y($last_row,[lindex $bottom_nets end]) + 1.0}]
set index 0
foreach net $bottom_nets {
    set x [expr {$bus_east - $half_bus - $index * $bottom_bus_pitch}]
    paint_box metal3 [expr {$x - $half_bus}] $bus_y0 [expr {$x + $half_bus}] $bus_y1
    for {set row 0} {$row < $rows} {incr row} {
        set y $track_y($row,$net)
        paint_box via2 [expr {$x - $half_track}] [expr {$y - $half_track}] \
            [expr {$x + $half_track}] [expr {$y + $half_track}]
    }
    set bus_x($net) $x
    incr index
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
port_label SP metal5 $bus_x0 $bus_north [expr {$bus_x0 + $bus_width}] [expr {$bus_north + $bus_width}]
port_label SN metal5 $bus_x0 [expr {$bus_south - $bus_width}] [expr {$bus_x0 + $bus_width}] $bus_south
foreach net $bottom_nets {
    port_label $net metal3 [expr {$bus_x($net) - $half_bus}] $bus_y0 \
        [expr {$bus_x($net) + $half_bus}] [expr {$bus_y0 + 1.0}]
}
port_label VSS metal4 $x_low $sheet_y0 [expr {$x_low + 2.0}] [expr {$sheet_y0 + 1.0}]

select top cell
save unit_array
gds write unit_array.gds
quit -noprompt
