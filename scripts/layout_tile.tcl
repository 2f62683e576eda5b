# Array tile layout of pasnwell

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root scripts layout_procs.tcl]
source [file join $root scripts floorplan.tcl]

set sizes [read_sizes $root/netlist/bitcell.sp]
foreach name {xpa xpu xpd} {
    if {![dict exists $sizes $name]} { error "no size for $name in the bitcell netlist" }
}
lassign [dict get $sizes xpa] access_width access_length
lassign [dict get $sizes xpu] up_width up_length
lassign [dict get $sizes xpd] down_width down_length

# Columns of the left half in um. The access and pull-up share the storage node's diffusion, and
# above the access gate's end the pull-up keeps only the 0.25 um of drain that it needs.
set access [expr {0.135 + $access_length / 2.0 + 0.29}]
set pull [expr {$access + $access_length / 2.0 + 0.075 + 0.25 + $up_length / 2.0}]
set center [expr {$pull + [column xpd]}]
set cell_width [expr {2 * $center}]
set bitline [expr {$access - [column xpa]}]

# Rows in um: a poly contact below the pull-down, the pull-down diffusion, a gap for one poly
# contact, then the PMOS in the well strip. The lower contact keeps 0.21 um from the pull-up gate
# end of the row below, and the upper one 0.235 um from p-diffusion (licon.9 with psdm.5a).
set below [expr {-0.18 + 0.13 + 0.21 + 0.135}]
set down [expr {$below + 0.085 + 0.19}]
set gap [expr {$down + $down_width + 0.275}]
set up [expr {$gap + 0.32}]
set access_top [expr {$up + $access_width}]
set word [expr {$access_top + 0.32}]
set row_pitch [expr {$up + $up_width + 0.18}]
set rows 8
set tap_width 0.52
set tile_width [expr {2 * $cell_width + $tap_width}]
set tile_height [expr {$rows * $pitch}]

# Check the floor plan against the devices
proc near {a b} { expr {abs($a - $b) < 0.001} }
if {![near $row_pitch $pitch]} { error "row pitch [format %.3f $row_pitch] um does not match the floor plan's $pitch um" }
if {![near [lindex $row_well 0] [expr {$up - 0.18}]] || ![near [lindex $row_well 1] $pitch]} {
    error "row well strip does not match the floor plan"
}
foreach {net y} [list WLB $word VSSR [expr {$down + 0.115}]] {
    lassign $track($net) layer low high
    if {$y - 0.085 < $low - 0.001 || $y + 0.085 > $high + 0.001} { error "$net contact at $y um lies off its track" }
}
proc track_center {net} { global track; expr {([lindex $track($net) 1] + [lindex $track($net) 2]) / 2.0} }

units microns

# Bitcell half: access, pull-up and pull-down, with the right half mirrored
proc half {mirror} {
    global cell_width access access_length pull bitline down up gap word access_top access_width up_width down_width up_length pitch
    set flip [list apply {{mirror width x} { expr {$mirror ? $width - $x : $x} }} $mirror $cell_width]

    # Place the devices without wells or metal1, which the row's strip and tracks provide. Flatten
    # them in place, because Magic refuses contacts of two subcells that overlap in the shared diffusion.
    foreach {type name x y} [list pfet xpa $access [expr {$up + $access_width / 2.0}] \
            pfet xpu $pull [expr {$up + $up_width / 2.0}] nfet xpd $pull [expr {$down + $down_width / 2.0}]] {
        set placed [device $type $name [{*}$flip $x] $y dev_sub_type "" viasrc 0 viadrn 0]
        flatten -doinplace $placed
    }

    # Trim the pull-up's drain beside the access gate's end, where its contacts would lack enclosure
    set edge [lsort -real [list [{*}$flip [expr {$access + $access_length / 2.0}]] [{*}$flip [expr {$pull - $up_length / 2.0}]]]]
    set clear [lsort -real [list [{*}$flip [expr {$access + $access_length / 2.0 + 0.075}]] [{*}$flip [expr {$pull - $up_length / 2.0}]]]]
    set top [expr {$up + $up_width}]
    box values [lindex $edge 0] [expr {$access_top - 0.06}] [lindex $edge 1] $top
    erase pdiffc
    box values [lindex $edge 0] $access_top [lindex $edge 1] $top
    erase pdiff
    rect pdiff [lindex $edge 0] [expr {$access_top - 0.06}] [lindex $edge 1] $access_top
    rect pdiff [lindex $clear 0] $access_top [lindex $clear 1] $top
    box values [lindex $edge 0] [expr {$access_top - 0.06}] [lindex $edge 1] [expr {$top + 0.1}]
    erase li
    set node [lsort -real [list [{*}$flip [expr {$access + [column xpa] - 0.085}]] [{*}$flip [expr {$pull - [column xpu] + 0.085}]]]]
    rect li [lindex $node 0] [expr {$access_top - 0.3}] [lindex $node 1] [expr {$access_top + 0.02}]

    # Join the pull-up and pull-down gates
    set x [{*}$flip $pull]
    rect poly [expr {$x - $up_length / 2.0}] [expr {$down + $down_width}] [expr {$x + $up_length / 2.0}] $up

    # Join the storage node from the pull-down drain to the access source, 0.17 um clear of the other half's gate contact
    set inner [lsort -real [list [{*}$flip [expr {$pull - 0.42}]] [{*}$flip [expr {$pull - 0.25}]]]]
    rect li [lindex $inner 0] [expr {$down + $down_width / 2.0}] [lindex $inner 1] [expr {$up + $access_width / 2.0}]

    # Contact the wordline above the access gate, off the pull-up diffusion
    set x [{*}$flip $access]
    rect poly [expr {$x - 0.075}] $access_top [expr {$x + 0.075}] $word
    gate_pad [{*}$flip [expr {$access - 0.17}]] $word

    # Run the bitline through the cell
    set x [{*}$flip $bitline]
    rect metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $pitch
    set y [expr {$access_top - 0.25}]
    mcon $x $y
    via1 $x $y
}

new_cell bitcell
rect nwell -$well_overhang [lindex $row_well 0] [expr {$cell_width + $well_overhang}] [lindex $row_well 1]
half 0
half 1

# Run the row tracks across the cell
foreach net {WLB NW VSSR VDD VSS} {
    lassign $track($net) layer low high
    rect $layer 0 $low $cell_width $high
}

# Contact the supply and cell ground on the shared middle columns
set supply [track_center VDD]
mcon $center $supply
via1 $center $supply horizontal
rect metal2 [expr {$center - 0.13}] 0 [expr {$center + 0.13}] $pitch
mcon $center [track_center VSSR]

# Cross-couple the halves, the only part that is not mirrored: the left node to the right gate in
# the gap, and the right node to the left gate below the pull-down
set right_gate [expr {$cell_width - $pull}]
set contact [expr {$right_gate - 0.085}]
gate_pad $contact $gap 0
rect poly [expr {$contact - 0.135}] [expr {$gap - 0.165}] [expr {$right_gate + $down_length / 2.0}] [expr {$gap + 0.165}]
rect li [expr {$pull - 0.42}] [expr {$gap - 0.085}] [expr {$contact + 0.165}] [expr {$gap + 0.085}]

gate_pad $pull $below 0 wide
rect poly [expr {$pull - $down_length / 2.0}] $below [expr {$pull + $down_length / 2.0}] $down
set right_node [expr {$cell_width - ($pull - [column xpd])}]
rect li [expr {$right_node - 0.085}] [expr {$below - 0.085}] [expr {$right_node + 0.085}] [expr {$down + $down_width / 2.0}]
rect li [expr {$pull - 0.165}] [expr {$below - 0.085}] [expr {$right_node + 0.085}] [expr {$below + 0.085}]

# Draw the tap column between the mirrored columns, an n-tap on NW and a p-tap on VSS
new_cell array_taps
set middle [expr {$tap_width / 2.0}]
rect nwell -$well_overhang [lindex $row_well 0] [expr {$tap_width + $well_overhang}] [lindex $row_well 1]
foreach net {WLB NW VSSR VDD VSS} {
    lassign $track($net) layer low high
    rect $layer 0 $low $tap_width $high
}
narrow_tap n $middle [track_center NW]
narrow_tap p $middle [track_center VSS]
via1 $middle [track_center VSS] horizontal
rect metal2 [expr {$middle - 0.13}] 0 [expr {$middle + 0.13}] $pitch

# Place the rows of a cell, the tap column and the mirrored cell
new_cell array_tile
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$r * $pitch}]
    box values 0 $y 0 $y
    getcell bitcell child 0 0
    box values $cell_width $y $cell_width $y
    getcell array_taps child 0 0
    box values [expr {$cell_width + $tap_width}] $y [expr {$cell_width + $tap_width}] $y
    set name [getcell bitcell child 0 0]
    sideways
    lassign [instance list abutment $name] left
    move e [expr {$cell_width + $tap_width - $well_overhang - $left}]
}
select clear

# Make the ports in the order of the schematic
set column1 [expr {$cell_width + $tap_width}]
foreach {name x} [list BL0 $bitline BLB0 [expr {$cell_width - $bitline}] \
        BL1 [expr {$tile_width - $bitline}] BLB1 [expr {$column1 + $bitline}]] {
    pin $name metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.5
}
foreach net {WLB NW VSSR} {
    for {set r [expr {$rows - 1}]} {$r >= 0} {incr r -1} {
        lassign $track($net) layer low high
        set y [expr {$r * $pitch}]
        pin $net$r $layer 0 [expr {$y + $low}] 0.5 [expr {$y + $high}]
    }
}
pin VDD metal2 [expr {$center - 0.13}] 0 [expr {$center + 0.13}] 0.5
pin VSS metal2 [expr {$cell_width + $middle - 0.13}] 0 [expr {$cell_width + $middle + 0.13}] 0.5
puts "bitcell [format %.3f $cell_width] by [format %.3f $pitch] um, [format %.2f [expr {$cell_width * $pitch}]] um2"
puts "tile [format %.3f $tile_width] by [format %.3f $tile_height] um, [format %.2f [expr {$tile_width * $tile_height}]] um2"

# Check, save and write
write_checked array_tile 0.1
quit -noprompt
