# Array layout of pasnwell

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root scripts layout_procs.tcl]
source [file join $root scripts floorplan.tcl]

set tiles_across 8
set tiles_up 8
set tile_rows 8

# Read the tile and the row end from their GDS, and save them to read their labels
foreach cell {array_tile row_end} {
    if {![file exists $cell.gds]} { error "no $cell.gds in [pwd]; draw it first" }
    gds read $cell.gds
    load $cell
    save $cell
}
set tile_labels [dict get [read_mag array_tile.mag {}] labels]
set end_labels [dict get [read_mag row_end.mag {}] labels]
units microns
load array_tile
select top cell
lassign [box values] x1 y1 x2 y2
set tile_width [expr {$x2 - $x1 - 2 * $well_overhang}]
set tile_height [expr {$tile_rows * $pitch}]
set end_width [lindex [dict get $end_labels NW0] 3]
if {abs($y2 - $y1 - $tile_height) > 0.001} { error "array_tile is [expr {$y2 - $y1}] um tall, not $tile_rows rows" }

# Place the row ends and the tiles by abutment
new_cell array
for {set k 0} {$k < $tiles_up} {incr k} {
    set y [expr {$k * $tile_height}]
    box values -$end_width $y -$end_width $y
    getcell row_end child 0 0
    for {set p 0} {$p < $tiles_across} {incr p} {
        set x [expr {$p * $tile_width}]
        box values $x $y $x $y
        getcell array_tile child 0 0
    }
}
select clear
set height [expr {$tiles_up * $tile_height}]
set right [expr {$tiles_across * $tile_width}]

# Collect the rail lines: the tile's supply at the middle of each mirrored cell, its ground in the
# tap column, and the row end's own lines
foreach net {VDD VSS} {
    set lines($net) {}
    lassign [dict get $tile_labels $net] layer lx1 ly1 lx2 ly2
    set x [expr {($lx1 + $lx2) / 2.0}]
    set offsets [expr {$net eq "VDD" ? [list $x [expr {$tile_width - $x}]] : [list $x]}]
    for {set p 0} {$p < $tiles_across} {incr p} {
        foreach x $offsets { lappend lines($net) [expr {$p * $tile_width + $x}] }
    }
}
set lines(VNW) {}
foreach net {VDD VNW VSS} {
    lassign [dict get $end_labels $net] layer lx1 ly1 lx2 ly2
    if {$layer ne "metal2"} { error "row_end's $net line is on $layer, not metal2" }
    lappend lines($net) [expr {-$end_width + ($lx1 + $lx2) / 2.0}]
}

# Draw the global rails over the array's edges, in the spans that the floor plan keeps for them
set rails {}
foreach net {VSS VNW VDD} {
    lassign $rail($net) edge low high
    set offset [expr {$edge eq "top" ? $height - $pitch : 0}]
    dict set rails $net [list [expr {$offset + $low}] [expr {$offset + $high}]]
}
dict for {net span} $rails {
    lassign $span low high
    rect $rail_layer -$end_width $low $right $high
    foreach x $lines($net) {
        rect metal2 [expr {$x - 0.14}] [expr {$low + 0.165}] [expr {$x + 0.14}] [expr {$low + 0.535}]
        rect via2 [expr {$x - 0.14}] [expr {$low + 0.21}] [expr {$x + 0.14}] [expr {$low + 0.49}]
    }
}

# Make the ports in the order of the schematic
set columns [expr {2 * $tiles_across}]
foreach kind {BL BLB} {
    for {set c [expr {$columns - 1}]} {$c >= 0} {incr c -1} {
        set p [expr {$c / 2}]
        lassign [dict get $tile_labels $kind[expr {$c % 2}]] layer lx1 ly1 lx2 ly2
        set offset [expr {$p * $tile_width}]
        pin $kind$c $layer [expr {$offset + $lx1}] $ly1 [expr {$offset + $lx2}] $ly2
    }
}
set rows [expr {$tiles_up * $tile_rows}]
foreach kind {WLB WSEL WSELB SEL SELB NW VSSR} {
    for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
        set k [expr {$row / $tile_rows}]
        lassign [dict get $end_labels $kind[expr {$row % $tile_rows}]] layer lx1 ly1 lx2 ly2
        set offset [expr {$k * $tile_height}]
        pin $kind$row $layer [expr {$lx1 - $end_width}] [expr {$offset + $ly1}] [expr {$lx2 - $end_width}] [expr {$offset + $ly2}]
    }
}
foreach net {VDD VNW VSS} {
    lassign [dict get $rails $net] low high
    pin $net $rail_layer -$end_width $low [expr {-$end_width + 1.0}] $high
}
set width [expr {$right + $end_width}]
set area [expr {$width * $height}]
puts "array [format %.3f $width] by [format %.3f $height] um, [format %.1f $area] um2, [format %.2f [expr {$area / ($rows * $columns)}]] um2 a bit"

# Check, save and write
write_checked array 0.25
quit -noprompt
