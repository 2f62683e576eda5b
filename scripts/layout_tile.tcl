# Array tile layout of pasnwell

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root scripts layout_procs.tcl]

set sizes [dict merge [read_sizes $root/netlist/bitcell.sp] [read_sizes $root/netlist/well_switch.sp] \
    [read_sizes $root/netlist/write_assist.sp]]
foreach name {xpa xpu xpd xpg1 xpg2 xpn xpv xng1 xng2 xnf xnb} {
    if {![dict exists $sizes $name]} { error "no size for $name in the netlists" }
}

# Pitches in um
set pitch 5.4
set cell_width 4.4
set switch_width 6.6
set tap_width 1.4
set footer_width 9.3
set rows 8
set column0 $switch_width
set tap_x [expr {$column0 + $cell_width}]
set column1 [expr {$tap_x + $tap_width}]
set footer_x [expr {$column1 + $cell_width + 0.3}]
set tile_width [expr {$footer_x + $footer_width}]
set tile_height [expr {$rows * $pitch}]

units microns

# Bitcell, with both halves drawn by one procedure and the right half mirrored
proc half {mirror} {
    global cell_width
    set center [expr {$cell_width / 2.0}]
    set flip [list apply {{mirror width x} { expr {$mirror ? $width - $x : $x} }} $mirror $cell_width]
    set access 0.6
    set pull 1.6
    set top 4.9
    set down 0.65

    # Place access, pull-up and pull-down
    set y_access [expr {$top - [half_width xpa]}]
    set y_up [expr {$top - [half_width xpu]}]
    set y_down [expr {$down + [half_width xpd]}]
    device pfet xpa [{*}$flip $access] $y_access
    device pfet xpu [{*}$flip $pull] $y_up
    device nfet xpd [{*}$flip $pull] $y_down

    # Join the storage node: access source, pull-up and pull-down drains
    set bridge_left [expr {$access + [column xpa] - 0.115}]
    set up_inner [expr {$pull - [column xpu] + 0.115}]
    set down_outer [expr {$pull - [column xpd] - 0.115}]
    set node_left [expr {min($down_outer, $pull - [column xpu] - 0.115)}]
    set node [lsort -real [list [{*}$flip $node_left] [{*}$flip $up_inner]]]
    rect metal1 [lindex $node 0] $down [lindex $node 1] $top
    set bridge [lsort -real [list [{*}$flip $bridge_left] [{*}$flip $up_inner]]]
    rect metal1 [lindex $bridge 0] 4.3 [lindex $bridge 1] 4.55

    # Join the pull-up and pull-down gates in poly, at the pull-down's length up to the upper track
    set x [{*}$flip $pull]
    set wide [half_length xpd]
    set narrow [half_length xpu]
    rect poly [expr {$x - $wide}] [expr {$down + 2 * [half_width xpd]}] [expr {$x + $wide}] 1.885
    rect poly [expr {$x - $narrow}] 1.885 [expr {$x + $narrow}] [expr {$top - 2 * [half_width xpu]}]

    # Wordline contact on the access gate
    gate_contact xpa [{*}$flip $access] $y_access 1

    # Bitline, supply and cell ground
    set bitline [{*}$flip [expr {$access - [column xpa]}]]
    rect metal2 [expr {$bitline - 0.13}] 0 [expr {$bitline + 0.13}] 5.4
    via1 $bitline $y_access
    set supply [lsort -real [list [{*}$flip [expr {$pull + [column xpu] - 0.115}]] $center]]
    rect metal1 [lindex $supply 0] 3.45 [lindex $supply 1] 3.81
    set ground [lsort -real [list [{*}$flip [expr {$pull + [column xpd] - 0.115}]] $center]]
    rect metal1 [lindex $ground 0] 0.3 [lindex $ground 1] [expr {$down + 0.1}]
}

new_cell array_cell
rect nwell 0 1.8 $cell_width 5.5
half 0
half 1
set center [expr {$cell_width / 2.0}]
rect metal2 [expr {$center - 0.13}] 0 [expr {$center + 0.13}] 5.4
via1 $center 3.63

# Cross-couple the halves on two tracks, the only part that is not mirrored
set gate_left 1.6
set gate_right [expr {$cell_width - $gate_left}]
set node_left [expr {$gate_left - [column xpd] - 0.115}]
set node_right [expr {$cell_width - $node_left}]
rect poly [expr {$gate_left - 0.075}] 1.885 1.9 2.215
poly_contact 1.9 2.05
rect metal1 1.9 1.975 $node_right 2.125
rect poly [expr {$cell_width - 1.9}] 1.435 [expr {$gate_right + 0.075}] 1.765
poly_contact [expr {$cell_width - 1.9}] 1.6
rect metal1 $node_left 1.525 [expr {$cell_width - 1.9}] 1.675

# Well switch: gate inverters and the VNW switch in a VNW well, the VDD switch in the row well
new_cell array_switch
rect nwell 0 0 2.2 $pitch
rect nwell 4.8 1.8 $switch_width 5.5
set low 1.0
set high 2.9
set well 4.6
device pfet xpg2 1.1 $low
device pfet xpg1 1.1 $high
device pfet xpn 1.1 $well
device nfet xng2 3.3 $low
device nfet xng1 3.3 $high
device pfet xpv 5.7 3.6

# Feed VNW to the PMOS sources and its well
rect metal2 0.7 0 0.96 $pitch
tap n 0.83 0.3
foreach y [list 0.3 $low $high $well] { via1 0.83 $y }

# Tie the NMOS sources to VSS
rect metal2 3.39 0 3.65 $pitch
tap p 3.52 4.1
foreach y [list $low $high 4.1] { via1 3.52 $y }

# Join the inverter outputs and their gates
foreach y [list $low $high] {
    rect metal1 [expr {1.1 + [column xpg1]}] [expr {$y - 0.1}] [expr {3.3 - [column xng1]}] [expr {$y + 0.1}]
}
set select_low [gate_contact xpg2 1.1 $low 1]
gate_contact xng2 3.3 $low 1
set select_high [gate_contact xpg1 1.1 $high 1]
gate_contact xng1 3.3 $high 1
foreach y [list $select_low $select_high] { rect metal1 0 [expr {$y - 0.1}] 3.3 [expr {$y + 0.1}] }

# Route GVNW to the VNW switch gate
set gvnw [gate_contact xpn 1.1 $well 1]
via1 2.5 $low
rect metal2 2.37 [expr {$low - 0.16}] 2.63 [expr {$gvnw + 0.16}]
via1 2.5 $gvnw
rect metal1 1.1 [expr {$gvnw - 0.1}] 2.63 [expr {$gvnw + 0.1}]

# Route GVDD under the VSS line to the VDD switch gate
set gvdd [gate_contact xpv 5.7 3.6 -1]
rect metal1 2.43 2.23 2.57 $high
rect metal1 2.43 2.23 5.77 2.37
rect metal1 5.63 2.23 5.77 $gvdd

# Join both switch drains to the row well and its tap
set drain [expr {1.1 + [column xpn]}]
rect metal1 [expr {$drain - 0.115}] 4.5 [expr {5.7 - [column xpv] + 0.115}] 4.7
rect metal1 [expr {5.7 - [column xpv] - 0.115}] [expr {3.6 + [half_width xpv]}] [expr {5.7 - [column xpv] + 0.115}] 4.7
tap n [expr {5.7 - [column xpv]}] 4.6

# VDD switch source
set supply [expr {5.7 + [column xpv]}]
rect metal2 [expr {$supply - 0.13}] 0 [expr {$supply + 0.13}] $pitch
via1 $supply 3.6

# Write-assist footer: degeneration device along the bottom, footer above it
new_cell array_footer
set bleeder_x [expr {0.31 + [half_length xnb] + 0.29}]
set left [expr {$bleeder_x - [column xnb]}]
set right [expr {$bleeder_x + [column xnb]}]
set short_x [expr {$left + [column xnf]}]
device nfet xnb $bleeder_x 1.0
device nfet xnf $short_x 4.4

# Join VSSR: the degeneration and footer drains
rect metal1 [expr {$left - 0.115}] 0.3 [expr {$left + 0.115}] 1.0
rect metal2 [expr {$left - 0.13}] 0.14 [expr {$left + 0.13}] 4.56
foreach y {0.3 4.4} { via1 $left $y }

# VDD line through the cell
set inner [expr {$short_x + [column xnf]}]
rect metal2 [expr {$inner - 0.13}] 0 [expr {$inner + 0.13}] $pitch

# Footer and bleeder sources to VSS, with a substrate tap
rect metal1 [expr {$inner - 0.115}] 4.3 [expr {$right + 0.13}] 4.5
rect metal2 [expr {$right - 0.13}] 0 [expr {$right + 0.13}] $pitch
tap p $right 2.7
foreach y {1.0 2.7 4.4} { via1 $right $y }

# WSEL to the degeneration gate, contacted below it
set wsel [expr {2.7 - [half_width xnf] - 0.32}]
set bleeder_gate [gate_contact xnb $bleeder_x 1.0 -1]
rect metal1 $short_x [expr {$wsel - 0.1}] [expr {$bleeder_x + 0.1}] [expr {$wsel + 0.1}]
rect metal1 [expr {$bleeder_x - 0.1}] $bleeder_gate [expr {$bleeder_x + 0.1}] $wsel
set wselb [gate_contact xnf $short_x 4.4 1]
rect metal1 $short_x [expr {$wselb - 0.1}] [expr {$short_x + 0.8}] [expr {$wselb + 0.1}]

# Tile: place the rows, then the taps, rails and ports
new_cell array_tile
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$r * $pitch}]
    box values 0 $y 0 $y
    getcell array_switch child 0 0
    box values $column0 $y $column0 $y
    getcell array_cell child 0 0
    box values $column1 $y $column1 $y
    getcell array_cell child 0 0
    set bounds [box values]
    sideways
    move w [expr {[lindex $bounds 2] - [lindex $bounds 0] - $cell_width}]
    box values $footer_x $y $footer_x $y
    getcell array_footer child 0 0
}
select clear

# Carry the VNW well past the first and last rows, to enclose their taps
rect nwell 0 -0.9 2.2 0
rect nwell 0 $tile_height 2.2 [expr {$tile_height + 0.9}]

# Tap column between the mirrored columns
set tap_center [expr {$tap_x + $tap_width / 2.0}]
rect metal2 [expr {$tap_center - 0.13}] -0.9 [expr {$tap_center + 0.13}] $tile_height
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$r * $pitch}]
    rect nwell $tap_x [expr {$y + 1.8}] $column1 [expr {$y + 5.5}]
    tap p $tap_center [expr {$y + 1.1}]
    via1 $tap_center [expr {$y + 1.1}]
    tap n $tap_center [expr {$y + 3.6}] 0
}

# Join the VSS lines at the bottom and the VDD lines at the top
set vss_lines [list 3.52 $tap_center [expr {$footer_x + $right}]]
set vdd_lines [list $supply [expr {$column0 + $center}] [expr {$column1 + $center}] [expr {$footer_x + $inner}]]
foreach x $vss_lines {
    rect metal2 [expr {$x - 0.13}] -0.9 [expr {$x + 0.13}] 0
    via1 $x -0.75
}
foreach x $vdd_lines {
    rect metal2 [expr {$x - 0.13}] $tile_height [expr {$x + 0.13}] [expr {$tile_height + 0.9}]
    via1 $x [expr {$tile_height + 0.75}]
}

# Ports in the order of the schematic
foreach c {0 1} {
    set base [expr {$c ? $column1 + $cell_width : $column0}]
    set side [expr {$c ? -1 : 1}]
    set bl [expr {$base + $side * 0.38}]
    set blb [expr {$base + $side * ($cell_width - 0.38)}]
    pin BL$c metal2 [expr {$bl - 0.13}] 0 [expr {$bl + 0.13}] 0.5
    pin BLB$c metal2 [expr {$blb - 0.13}] 0 [expr {$blb + 0.13}] 0.5
}
set wordline_end [expr {$column1 + $cell_width}]
set ground_end [expr {$footer_x + $left + 0.13}]
foreach net {WLB WSEL WSELB SEL SELB NW VSSR} {
    for {set r [expr {$rows - 1}]} {$r >= 0} {incr r -1} {
        set y [expr {$r * $pitch}]
        switch $net {
            WLB { pin WLB$r metal1 $column0 [expr {$y + 5.105}] $wordline_end [expr {$y + 5.335}] }
            WSEL { pin WSEL$r metal1 [expr {$footer_x + $short_x}] [expr {$y + $wsel - 0.1}] [expr {$footer_x + $short_x + 0.3}] [expr {$y + $wsel + 0.1}] }
            WSELB { pin WSELB$r metal1 [expr {$footer_x + $short_x}] [expr {$y + $wselb - 0.1}] [expr {$footer_x + $short_x + 0.8}] [expr {$y + $wselb + 0.1}] }
            SEL { pin SEL$r metal1 0 [expr {$y + $select_high - 0.1}] 0.5 [expr {$y + $select_high + 0.1}] }
            SELB { pin SELB$r metal1 0 [expr {$y + $select_low - 0.1}] 0.5 [expr {$y + $select_low + 0.1}] }
            NW { pin NW$r metal1 [expr {$drain - 0.115}] [expr {$y + 4.5}] [expr {$drain + 1.0}] [expr {$y + 4.7}] }
            VSSR { pin VSSR$r metal1 $column0 [expr {$y + 0.15}] $ground_end [expr {$y + 0.45}] }
        }
    }
}
pin VDD metal1 [expr {[lindex $vdd_lines 0] - 0.13}] [expr {$tile_height + 0.6}] [expr {[lindex $vdd_lines end] + 0.13}] [expr {$tile_height + 0.9}]
pin VNW metal2 0.7 0 0.96 $tile_height
pin VSS metal1 [expr {[lindex $vss_lines 0] - 0.13}] -0.9 [expr {[lindex $vss_lines end] + 0.13}] -0.6
puts "placed $rows rows, tile [format %.2f $tile_width] by [format %.2f [expr {$tile_height + 1.8}]] um"

# Check and write
select top cell
drc style drc(full)
drc check
drc catchup
set errors 0
foreach {rule boxes} [drc listall why] {
    puts "drc: $rule ([llength $boxes] places, first at [lrange [lindex $boxes 0] 0 3])"
    foreach b $boxes { puts "  at $b" }
    incr errors [llength $boxes]
}
puts "drc errors: $errors"
writeall force
gds write array_tile.gds
puts "wrote array_tile.gds"
quit -noprompt
