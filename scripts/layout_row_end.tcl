# Row end layout of pasnwell

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root scripts layout_procs.tcl]
source [file join $root scripts floorplan.tcl]

set sizes [dict merge [read_sizes $root/netlist/well_switch.sp] [read_sizes $root/netlist/write_assist.sp]]
foreach name {xpg1 xpg2 xng1 xng2 xpv xpn xnf xnb} {
    if {![dict exists $sizes $name]} { error "no size for $name in the netlists" }
}
foreach {first second} {xpg1 xpg2 xng1 xng2} {
    if {[dict get $sizes $first] ne [dict get $sizes $second]} {
        error "$first and $second differ, but one stack draws both"
    }
}
foreach net {WLB NW VSSR VDD VSS} {
    if {![info exists track($net)]} { error "the floor plan gives no $net track" }
    if {[lindex $track($net) 0] ne "metal1"} { error "the $net track must be on metal1" }
}
set rows 8

# Snap to the 5 nm grid
proc snap {value} { expr {round($value * 200) / 200.0} }
proc width_of {name} { global sizes; lindex [dict get $sizes $name] 0 }
proc length_of {name} { global sizes; lindex [dict get $sizes $name] 1 }

# Draw horizontal gates stacked on one diffusion column
# Items from the bottom: c for a contact, or {length spacing} for a gate. Returns the centres.
proc stack {type x0 x1 y0 items} {
    set cursor [expr {$y0 + 0.06}]
    set centres {}
    set gap 0.055
    foreach item $items {
        if {$item eq "c"} {
            set low $cursor
            set cursor [expr {$cursor + 0.17}]
            rect ${type}diffc [expr {$x0 + 0.1}] $low [expr {$x1 - 0.1}] $cursor
            rect li [expr {$x0 + 0.02}] $low [expr {$x1 - 0.02}] $cursor
            lappend centres [expr {$low + 0.085}]
        } else {
            lassign $item length gap
            set low [expr {$cursor + $gap}]
            set cursor [expr {$low + $length + $gap}]
            rect poly [expr {$x0 - 0.13}] $low [expr {$x1 + 0.13}] [expr {$low + $length}]
            lappend centres [expr {$low + $length / 2.0}]
        }
    }
    rect ${type}diff $x0 $y0 $x1 [expr {$cursor + 0.06}]
    return $centres
}

# Measure a stack of the same items
proc stack_height {items} {
    set height 0.12
    foreach item $items {
        if {$item eq "c"} { set height [expr {$height + 0.17}] } else {
            lassign $item length gap
            set height [expr {$height + $length + 2 * $gap}]
        }
    }
    return $height
}

# Draw vertical gates side by side on one diffusion row, items from the left
proc vstack {type x0 y0 y1 items} {
    set cursor [expr {$x0 + 0.06}]
    set centres {}
    foreach item $items {
        if {$item eq "c"} {
            set low $cursor
            set cursor [expr {$cursor + 0.17}]
            rect ${type}diffc $low [expr {$y0 + 0.1}] $cursor [expr {$y1 - 0.1}]
            rect li $low [expr {$y0 + 0.02}] $cursor [expr {$y1 - 0.02}]
            lappend centres [expr {$low + 0.085}]
        } else {
            lassign $item length gap
            set low [expr {$cursor + $gap}]
            set cursor [expr {$low + $length + $gap}]
            rect poly $low [expr {$y0 - 0.13}] [expr {$low + $length}] [expr {$y1 + 0.13}]
            lappend centres [expr {$low + $length / 2.0}]
        }
    }
    rect ${type}diff $x0 $y0 [expr {$cursor + 0.06}] $y1
    return $centres
}

# Pad a gate in poly, contacted to li or up to metal1
proc pad {x y {metal 0}} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    if {$metal} { contact $x $y }
}

# Contact li to a metal1 wire drawn separately
proc mcon_at {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Contact li to metal1 large enough to stand alone
proc contact {x y} {
    mcon_at $x $y
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# Drop a via from metal2 to metal1, long along x for h and along y for v
proc via {x y {direction v}} {
    if {$direction eq "h"} { set half_x 0.16; set half_y 0.13 } else { set half_x 0.13; set half_y 0.16 }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    }
}

# Drop a via from metal3 to metal2
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# Draw wires about a centre line
proc hwire {layer x0 x1 y {width 0.14}} {
    rect $layer [expr {min($x0, $x1)}] [expr {$y - $width / 2.0}] [expr {max($x0, $x1)}] [expr {$y + $width / 2.0}]
}
proc vwire {layer x y0 y1 {width 0.14}} {
    rect $layer [expr {$x - $width / 2.0}] [expr {min($y0, $y1)}] [expr {$x + $width / 2.0}] [expr {max($y0, $y1)}]
}

# Read the device sizes
set inverter_width [width_of xpg1]
set p_length [length_of xpg1]
set n_length [length_of xng1]
set switch_length [length_of xpn]
set footer_length [length_of xnf]
set supply_length [length_of xpv]
set bleeder_width [width_of xnb]
set bleeder_length [length_of xnb]
set supply_fingers [expr {int(ceil([width_of xpv] / $inverter_width - 1e-6))}]
set supply_width [snap [expr {double([width_of xpv]) / $supply_fingers}]]

# Share one gate pitch between the inverter stacks, so that each input is one poly line
set inverter_pitch [expr {0.17 + 2 * 0.055 + max($p_length, $n_length)}]
proc inverter_items {length} {
    global inverter_pitch
    set gap [expr {($inverter_pitch - 0.17 - $length) / 2.0}]
    list c [list $length $gap] c [list $length $gap] c
}
proc footer_stack {fingers} {
    global footer_length
    set items {c}
    for {set f 0} {$f < $fingers} {incr f} { lappend items [list $footer_length 0.055] c }
    return $items
}
set switch_items [list c [list $switch_length 0.055] c]
set supply_items {c}
for {set f 0} {$f < $supply_fingers} {incr f} { lappend supply_items [list $supply_length 0.055] c }

# Plan the row in y from its bottom edge: the footer on the VSSR track, the VNW switch above the
# VNW well tap and clear of the WSELB line, and the inverters above both
set vssr_y [expr {([lindex $track(VSSR) 1] + [lindex $track(VSSR) 2]) / 2.0}]
set wlb_y [expr {([lindex $track(WLB) 1] + [lindex $track(WLB) 2]) / 2.0}]
set footer_y0 [expr {$vssr_y - 0.145}]
set footer_gate [expr {$footer_y0 + 0.285 + $n_length / 2}]
set tap_y 0.385
set switch_y0 [expr {max($tap_y + 0.205 + 0.27, $footer_gate + 0.235)}]
set switch_top [expr {$switch_y0 + [stack_height $switch_items]}]
set lower_input [expr {0.23 + ($inverter_pitch - 0.17) / 2}]
set upper_input [expr {$lower_input + $inverter_pitch}]
proc inverter_base {fingers} {
    global footer_y0 switch_top
    expr {max($footer_y0 + [stack_height [footer_stack $fingers]], $switch_top) + 0.27}
}

# Fold the footer into as many fingers as the row's height takes below the WLB track
set footer_fingers [expr {int(ceil([width_of xnf] / [width_of xng1] - 1e-6))}]
set wlb_low [lindex $track(WLB) 1]
proc too_high {fingers} {
    global pitch upper_input wlb_low p_length
    set base [inverter_base $fingers]
    expr {$base + [stack_height [inverter_items $p_length]] > $pitch - 0.18 || $base + $upper_input + 0.285 > $wlb_low}
}
while {$footer_fingers > 1 && [too_high $footer_fingers]} { incr footer_fingers -1 }
if {[too_high $footer_fingers]} {
    error "the WLB track at [format %.3f $wlb_low] um leaves no room above the row's upper input pad"
}
set footer_items [footer_stack $footer_fingers]
set footer_width [snap [expr {double([width_of xnf]) / $footer_fingers}]]
set inverter_y0 [inverter_base $footer_fingers]

# Cross WSEL between the VNW switch gate and the SELB pad
set switch_gate [expr {$switch_y0 + 0.285 + $switch_length / 2}]
set wsel_y [snap [expr {($switch_gate + 0.145 + $inverter_y0 + $lower_input - 0.115) / 2}]]

# Plan the columns in x: input pads, PMOS in the VNW well, NMOS, degeneration device, row well
set pad_x 0.27
set a0 [expr {$pad_x + 0.32}]
set a1 [expr {$a0 + max($inverter_width, [width_of xpn])}]
set vnw_edge [expr {$a1 + 0.18}]
set footer_pad_x [expr {$a1 + 0.32}]
set b0 [snap [expr {max($vnw_edge + 0.34, $footer_pad_x + 0.275, $a1 + 0.62)}]]
set b1 [expr {$b0 + max($inverter_width, $footer_width)}]
set footer_right [expr {$b0 + $footer_width}]
set comb_x [expr {$footer_right + 0.235}]
set c0 [snap [expr {max($b1 + 0.47, $comb_x + 0.085 + 0.27)}]]
set c1 [expr {$c0 + $bleeder_width}]
set gate_pad_x [expr {$c1 + 0.275}]
set d0 [snap [expr {max($gate_pad_x + 0.32, $c1 + 0.52)}]]
set d1 [expr {$d0 + [stack_height $supply_items]}]
set row_well_left [expr {$c1 + 0.34}]
set well_bottom [lindex $row_well 0]
set well_top [lindex $row_well 1]

# Place the VDD switch across the NW and VDD tracks and the NW crossing
set crossings [list [expr {([lindex $track(NW) 1] + [lindex $track(NW) 2]) / 2.0}] \
    [expr {([lindex $track(VDD) 1] + [lindex $track(VDD) 2]) / 2.0}] [expr {$inverter_y0 + 0.145}]]
set supply_y0 [snap [expr {max($well_bottom + 0.18, [tcl::mathfunc::max {*}$crossings] + 0.2 - $supply_width)}]]
set supply_y1 [expr {$supply_y0 + $supply_width}]
if {$supply_y0 > [tcl::mathfunc::min {*}$crossings] - 0.2 || $supply_y1 > $well_top - 0.18} {
    error "the row well cannot hold a VDD switch that meets the NW and VDD tracks and the NW crossing"
}

# Tie the row well above the VDD switch's gate bar, or beside the switch where the row is too low
set nw_tap_above [expr {$supply_y1 + 0.56 + 0.205 + 0.18 <= $well_top}]
if {$nw_tap_above} {
    set width [snap [expr {$d1 + 0.18}]]
} else {
    set width [snap [expr {$d1 + 0.27 + 0.41 + 0.18}]]
}

# Place the metal2 jogs and lines
set gvnw_x 0.75
set nw_x 1.2
set vnw_x [expr {$a1 - 0.45}]
set vss_x [expr {($b0 + $footer_right) / 2.0}]
set vdd_x [expr {($d0 + $d1) / 2.0}]
set wsel_entry_x 0.3

puts [format "columns at x: pads %.3f, PMOS %.3f to %.3f, NMOS %.3f to %.3f, degeneration %.3f to %.3f,\
    VDD switch %.3f to %.3f, edge %.3f" $pad_x $a0 $a1 $b0 $b1 $c0 $c1 $d0 $d1 $width]
puts "footer in $footer_fingers fingers of [format %.3f $footer_width] um,\
    VDD switch in $supply_fingers of [format %.3f $supply_width] um"

proc row {index y} {
    global pad_x a0 a1 b0 b1 c0 c1 d0 d1 footer_right footer_pad_x comb_x gate_pad_x width
    global inverter_width footer_width p_length n_length bleeder_length bleeder_width supply_length
    global nw_tap_above footer_items switch_items supply_items footer_y0 inverter_y0 tap_y switch_y0 supply_y0 supply_y1
    global wsel_y wsel_entry_x gvnw_x nw_x vnw_x vss_x vdd_x vssr_y wlb_y track
    set bottom $y

    # Place the inverters
    set pmos [stack p $a0 $a1 [expr {$bottom + $inverter_y0}] [inverter_items $p_length]]
    set nmos [stack n $b0 [expr {$b0 + $inverter_width}] [expr {$bottom + $inverter_y0}] [inverter_items $n_length]]
    lassign $pmos out_vnw gate_selb source_vnw gate_sel out_vdd
    foreach gate_y [list $gate_sel $gate_selb] {
        hwire poly $pad_x $a0 $gate_y $p_length
        hwire poly $a1 $b0 $gate_y [expr {min($p_length, $n_length)}]
    }
    pad $pad_x $gate_sel 1
    pad $pad_x $gate_selb 1
    hwire metal1 0 $pad_x $gate_sel 0.23
    hwire metal1 0 $pad_x $gate_selb 0.23

    # Join the outputs across the gap
    hwire li [expr {$a1 - 0.1}] [expr {$b0 + 0.1}] $out_vdd 0.17
    hwire li [expr {$a1 - 0.1}] [expr {$b0 + 0.1}] $out_vnw 0.17

    # Place the VNW switch above its well tap
    set switch [stack p $a0 [expr {$a0 + [width_of xpn]}] [expr {$bottom + $switch_y0}] $switch_items]
    lassign $switch switch_source switch_gate switch_drain
    tap n [expr {$a0 + 0.6}] [expr {$bottom + $tap_y}] 0
    vwire li [expr {$a0 + 0.6}] [expr {$bottom + $tap_y}] $switch_source 0.17
    rect poly $pad_x [expr {$switch_gate - $p_length / 2}] $a0 [expr {$switch_gate + $p_length / 2}]
    pad $pad_x $switch_gate 1

    # Take GVNW down to the VNW switch
    contact $gvnw_x $out_vnw
    via $gvnw_x $out_vnw h
    vwire metal2 $gvnw_x $out_vnw $switch_gate 0.26
    via $gvnw_x $switch_gate
    hwire metal1 $pad_x $gvnw_x $switch_gate 0.23

    # Feed VNW to the sources
    foreach source [list $switch_source $source_vnw] {
        contact $vnw_x $source
        via $vnw_x $source
    }

    # Place the footer, gates joined at the left
    set footer [stack n $b0 $footer_right [expr {$bottom + $footer_y0}] $footer_items]
    set gates {}
    set drains {}
    set sources {}
    foreach {contact_y gate_y} $footer {
        if {$gate_y ne ""} { lappend gates $gate_y }
        if {[llength $drains] == [llength $sources]} { lappend drains $contact_y } else { lappend sources $contact_y }
    }
    vwire poly [expr {$b0 - 0.205}] [expr {[lindex $gates 0] - $n_length / 2}] [expr {[lindex $gates end] + $n_length / 2}] 0.15
    hwire poly $footer_pad_x $b0 [lindex $gates 0] $n_length
    pad $footer_pad_x [lindex $gates 0] 1
    hwire metal1 0 $footer_pad_x [lindex $gates 0] 0.14

    # Tie the NMOS sources to VSS
    foreach source [concat $sources [lindex $nmos 2]] {
        contact $vss_x $source
        via $vss_x $source
    }

    # Comb the footer drains onto VSSR
    vwire li $comb_x [expr {[lindex $drains 0] - 0.085}] [expr {[lindex $drains end] + 0.085}] 0.17
    foreach drain $drains { hwire li [expr {$footer_right - 0.1}] $comb_x $drain 0.17 }

    # Place the degeneration device beside the footer
    set bleeder_items [list c [list $bleeder_length 0.055] c]
    set bleeder_y0 [expr {$source_vnw - 0.145 - [stack_height $bleeder_items] + 0.29}]
    set bleeder [stack n $c0 $c1 $bleeder_y0 $bleeder_items]
    lassign $bleeder bleeder_drain bleeder_gate bleeder_source
    hwire li $comb_x [expr {$c0 + 0.1}] $bleeder_drain 0.17
    vwire li $comb_x [expr {min($bleeder_drain, [lindex $drains 0]) - 0.085}] \
        [expr {max($bleeder_drain, [lindex $drains end]) + 0.085}] 0.17
    mcon_at $comb_x [expr {$bottom + $vssr_y}]
    rect metal1 [expr {$comb_x - 0.145}] [expr {$bottom + [lindex $track(VSSR) 1]}] $width [expr {$bottom + [lindex $track(VSSR) 2]}]

    # Tie its source to VSS and tap the substrate under the VSS track
    hwire metal1 $vss_x [expr {($c0 + $c1) / 2.0}] $source_vnw 0.23
    contact [expr {($c0 + $c1) / 2.0}] $bleeder_source
    set vss_track_y [expr {$bottom + ([lindex $track(VSS) 1] + [lindex $track(VSS) 2]) / 2.0}]
    tap p [expr {$d0 + 0.4}] $vss_track_y 0
    mcon_at [expr {$d0 + 0.4}] $vss_track_y

    # Carry WSEL on metal3 across the strip, because every metal1 row there is taken, and down a
    # metal2 jog to a pad just above the VSS track
    set wsel [expr {$bottom + $wsel_y}]
    set bleeder_pad [expr {max($bleeder_gate - $bleeder_length / 2 + 0.165, $bottom + [lindex $track(VSS) 2] + 0.3)}]
    hwire poly $c1 $gate_pad_x $bleeder_pad 0.33
    pad $gate_pad_x $bleeder_pad 1
    hwire metal1 0 $wsel_entry_x $wsel 0.14
    via $wsel_entry_x $wsel
    via2 $wsel_entry_x $wsel
    via2 $gate_pad_x $wsel
    hwire metal3 $wsel_entry_x $gate_pad_x $wsel 0.3
    vwire metal2 $gate_pad_x $wsel $bleeder_pad 0.28
    via $gate_pad_x $bleeder_pad

    # Place the VDD switch in the row well, sources at both ends
    set y0 [expr {$bottom + $supply_y0}]
    set y1 [expr {$bottom + $supply_y1}]
    set columns [vstack p $d0 $y0 $y1 $supply_items]
    set supply_gates {}
    set supply_drains {}
    set supply_sources {}
    foreach {contact_x gate_x} $columns {
        if {$gate_x ne ""} { lappend supply_gates $gate_x }
        if {[llength $supply_sources] == [llength $supply_drains]} { lappend supply_sources $contact_x } else { lappend supply_drains $contact_x }
    }

    # Bar its gates for GVDD
    set gvdd_pad [expr {$y1 + 0.205}]
    rect poly $gate_pad_x [expr {$y1 + 0.13}] [expr {[lindex $supply_gates end] + $supply_length / 2}] [expr {$y1 + 0.28}]
    pad $gate_pad_x $gvdd_pad
    hwire li [expr {$b0 + $inverter_width - 0.1}] [expr {$gate_pad_x + 0.085}] $out_vdd 0.17
    vwire li $gate_pad_x $out_vdd $gvdd_pad 0.17

    # Run VDD and NW out on their tracks
    foreach net {VDD NW} {
        set track_y($net) [expr {$bottom + ([lindex $track($net) 1] + [lindex $track($net) 2]) / 2.0}]
        if {$track_y($net) < $y0 + 0.2 - 1e-6 || $track_y($net) > $y1 - 0.2 + 1e-6} {
            error "the $net track does not cross the VDD switch, which spans [format %.3f [expr {$y0 - $bottom}]] to [format %.3f [expr {$y1 - $bottom}]] um"
        }
    }
    foreach source $supply_sources { mcon_at $source $track_y(VDD) }
    rect metal1 [expr {[lindex $supply_sources 0] - 0.145}] [expr {$bottom + [lindex $track(VDD) 1]}] $width [expr {$bottom + [lindex $track(VDD) 2]}]
    via $vdd_x $track_y(VDD) h
    set drain [lindex $supply_drains 0]
    mcon_at $drain $track_y(NW)
    rect metal1 [expr {$drain - 0.145}] [expr {$bottom + [lindex $track(NW) 1]}] $width [expr {$bottom + [lindex $track(NW) 2]}]

    # Tap the row well
    if {$nw_tap_above} {
        set nw_tap [expr {$y1 + 0.56}]
        tap n $drain $nw_tap 0
        vwire li $drain [expr {$y1 - 0.1}] $nw_tap 0.17
    } else {
        set nw_tap_x [expr {$d1 + 0.475}]
        tap n $nw_tap_x $track_y(NW) 0
        mcon_at $nw_tap_x $track_y(NW)
    }

    # Bring NW across from the VNW switch
    contact $nw_x $switch_drain
    via $nw_x $switch_drain
    vwire metal2 $nw_x $switch_drain $out_vnw 0.26
    via $nw_x $out_vnw
    if {$out_vnw < $y0 + 0.2 - 1e-6 || $out_vnw > $y1 - 0.2 + 1e-6
            || abs($out_vnw - $track_y(VDD)) < 0.115 + 0.14 + ([lindex $track(VDD) 2] - [lindex $track(VDD) 1]) / 2 - 1e-6} {
        error "the NW crossing at the VNW output's row meets the VDD track or misses the VDD switch"
    }
    hwire metal1 $nw_x [expr {$drain + 0.145}] $out_vnw 0.23
    mcon_at $drain $out_vnw

    # Run VSS out to its track
    lassign $track(VSS) layer low high
    set nearest [lindex $sources 0]
    foreach source [concat $sources [lindex $nmos 2]] {
        if {abs($source - $vss_track_y) < abs($nearest - $vss_track_y)} { set nearest $source }
    }
    if {abs($nearest - $vss_track_y) < 0.6} {
        vwire metal1 $vss_x $nearest $vss_track_y 0.26
    } else {
        via $vss_x $vss_track_y
    }
    rect metal1 [expr {$vss_x - 0.13}] [expr {$bottom + $low}] $width [expr {$bottom + $high}]

    # Run the wordline straight through
    hwire metal1 0 $width [expr {$bottom + $wlb_y}] [expr {[lindex $track(WLB) 2] - [lindex $track(WLB) 1]}]

    # Label the pins
    pin WLB$index metal1 0 [expr {$bottom + [lindex $track(WLB) 1]}] 0.3 [expr {$bottom + [lindex $track(WLB) 2]}]
    pin WSEL$index metal1 0 [expr {$wsel - 0.07}] 0.3 [expr {$wsel + 0.07}]
    pin WSELB$index metal1 0 [expr {[lindex $gates 0] - 0.07}] 0.3 [expr {[lindex $gates 0] + 0.07}]
    pin SEL$index metal1 0 [expr {$gate_sel - 0.115}] 0.3 [expr {$gate_sel + 0.115}]
    pin SELB$index metal1 0 [expr {$gate_selb - 0.115}] 0.3 [expr {$gate_selb + 0.115}]
    foreach net {NW VSSR} {
        pin $net$index metal1 [expr {$width - 0.3}] [expr {$bottom + [lindex $track($net) 1]}] $width [expr {$bottom + [lindex $track($net) 2]}]
    }
}

# Keep the WSEL metal3 out of the global rails' spans in the top and bottom rows
foreach net {VSS VNW VDD} {
    if {![info exists rail($net)]} { error "the floor plan gives no span for the $net rail" }
    lassign $rail($net) edge low high
    set r [expr {$edge eq "top" ? $rows - 1 : 0}]
    if {$wsel_y + 0.165 > $low - 0.3 && $wsel_y - 0.165 < $high + 0.3} {
        error "the WSEL metal3 of row $r meets the $net rail's span"
    }
}

# Draw the rows
new_cell row_end
set height [expr {$rows * $pitch}]
for {set r 0} {$r < $rows} {incr r} { row $r [expr {$r * $pitch}] }

# Draw the VNW well and each row's well
rect nwell 0 0 $vnw_edge $height
for {set r 0} {$r < $rows} {incr r} {
    rect nwell $row_well_left [expr {$r * $pitch + $well_bottom}] $width [expr {$r * $pitch + $well_top}]
}

# Run the rails through the top and bottom edges
foreach {net x} [list VDD $vdd_x VNW $vnw_x VSS $vss_x] {
    vwire metal2 $x 0 $height 0.26
    pin $net metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.5
}

# Check and write
drc_report
puts "row_end [format %.2f $width] by [format %.2f $height] um"
gds write row_end.gds
puts "wrote row_end.gds"
quit -noprompt
