# Drawing procedures of the drawn array

# Read device sizes from the leaf netlists
proc read_sizes {path} {
    set sizes {}
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(x\w+) .* sky130_fd_pr__[np]fet_01v8 w=([0-9.]+) l=([0-9.]+)} $line -> name w l]} {
            dict set sizes $name [list $w $l]
        }
    }
    close $channel
    return $sizes
}
# Drawing procedures
# Round to the 5 nm grid, since sums of decimals in um land just off it
proc rect {layer args} {
    box values {*}[lmap v $args { format %.3f [expr {round($v * 200) / 200.0}] }]
    paint $layer
}

proc device {type instance x y args} {
    global sizes devices
    lassign [dict get $sizes $instance] w l
    set key [join [list $type $w $l {*}$args] /]
    # Make each device in the default units, since in microns the generator drops its contacts to metal1
    if {![info exists devices($key)]} {
        units default
        set devices($key) [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
            w $w l $l nf 1 guard 0 topc 0 botc 0 {*}$args]
        units microns
    }
    box values $x $y $x $y
    getcell $devices($key) child 0 0
}

# Source and drain column offset of a device, and half its gate length
proc column {instance} {
    global sizes
    expr {[lindex [dict get $sizes $instance] 1] / 2.0 + 0.145}
}
proc half_width {instance} { global sizes; expr {[lindex [dict get $sizes $instance] 0] / 2.0} }
proc half_length {instance} { global sizes; expr {[lindex [dict get $sizes $instance] 1] / 2.0} }

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

proc poly_contact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.1}] [expr {$x + 0.165}] [expr {$y + 0.1}]
    mcon $x $y
}

proc tap {kind x y {metal 1}} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    rect $diff [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
    rect ${kind}sc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.1}] [expr {$x + 0.165}] [expr {$y + 0.1}]
    if {$metal} { mcon $x $y }
}

# Via from metal1 to metal2, its pads long in y (vertical) or in x (horizontal)
proc via1 {x y {orient vertical}} {
    lassign [expr {$orient eq "vertical" ? {0.13 0.16} : {0.16 0.13}}] dx dy
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# Gate contact above (side 1) or below (side -1) a device centred at x y
proc gate_contact {instance x y side} {
    set edge [expr {$y + $side * [half_width $instance]}]
    set contact [expr {$edge + $side * 0.32}]
    set l [half_length $instance]
    rect poly [expr {$x - min($l, 0.165)}] [expr {min($edge, $contact)}] [expr {$x + min($l, 0.165)}] [expr {max($edge, $contact)}]
    poly_contact $x $contact
    return $contact
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Start each cell from nothing
proc new_cell {name} {
    load $name -force
    catch {cellname delete "(UNNAMED)"}
    units microns

    # Clear what a saved copy of the cell in the working folder brought in
    box values -1000 -1000 1000 1000
    select area
    delete
    erase
    erase labels
}

# Poly contact 0.27 um wide and 0.33 um tall (or 0.33 by 0.27 when wide), with its local interconnect long in x
proc gate_pad {x y {metal 1} {shape tall}} {
    lassign [expr {$shape eq "tall" ? {0.135 0.165} : {0.165 0.135}}] dx dy
    rect poly [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    if {$metal} { mcon $x $y }
}

# Contacted tap 0.25 um wide, for a tap column between diffusions
proc narrow_tap {kind x y} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    rect $diff [expr {$x - 0.125}] [expr {$y - 0.205}] [expr {$x + 0.125}] [expr {$y + 0.205}]
    rect ${kind}sc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    mcon $x $y
}

# Full-rule DRC of the edit cell; print every error and return their count
proc drc_report {} {
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set errors 0
    foreach {rule boxes} [drc listall why] {
        puts "drc: $rule ([llength $boxes] places, first at [lrange [lindex $boxes 0] 0 3])"
        incr errors [llength $boxes]
    }
    puts "drc errors: $errors"
    return $errors
}

# Rectangles of some layers in a flattened copy of a cell, in um: a dict from layer to boxes
proc flat_boxes {cell layers folder} {
    load $cell
    select top cell
    flatten -nolabels ${cell}_flat
    load ${cell}_flat
    set path [file join $folder ${cell}_flat.mag]
    save $path
    load $cell
    cellname delete ${cell}_flat
    set channel [open $path]
    set text [read $channel]
    close $channel
    file delete $path
    set unit 0.01
    if {[regexp {magscale (\d+) (\d+)} $text -> numerator denominator]} {
        set unit [expr {0.01 * $numerator / $denominator}]
    }
    set boxes [dict create]
    foreach layer $layers { dict set boxes $layer {} }
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[dict exists $boxes $layer] && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend boxes $layer [lmap v [list $x1 $y1 $x2 $y2] { expr {$v * $unit} }]
        }
    }
    return $boxes
}

# Largest distance from any point of an n-well to a contacted n-tap of the same well, and from
# any point of the substrate within the cell's box to a contacted p-tap, sampled on a grid
proc tap_distance {cell step folder} {
    set boxes [flat_boxes $cell {nwell nsubdiffcont psubdiffcont} $folder]
    set wells [dict get $boxes nwell]
    if {[llength $wells] == 0} { error "tap distance: $cell has no n-well" }

    # Group touching well boxes into wells
    set count [llength $wells]
    for {set i 0} {$i < $count} {incr i} { set parent($i) $i }
    proc ::tap_root {name i} {
        upvar 1 $name parent
        while {$parent($i) != $i} { set i $parent($i) }
        return $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $wells $i] ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $wells $j] bx1 by1 bx2 by2
            if {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2} {
                set parent([tap_root parent $i]) [tap_root parent $j]
            }
        }
    }

    # Cell box and grid
    lassign {1e9 1e9 -1e9 -1e9} x1 y1 x2 y2
    foreach layer {nwell nsubdiffcont psubdiffcont} {
        foreach b [dict get $boxes $layer] {
            set x1 [expr {min($x1, [lindex $b 0])}]; set y1 [expr {min($y1, [lindex $b 1])}]
            set x2 [expr {max($x2, [lindex $b 2])}]; set y2 [expr {max($y2, [lindex $b 3])}]
        }
    }
    load $cell
    select top cell
    units microns
    lassign [box values] bx1 by1 bx2 by2
    set x1 [expr {min($x1, $bx1)}]; set y1 [expr {min($y1, $by1)}]
    set x2 [expr {max($x2, $bx2)}]; set y2 [expr {max($y2, $by2)}]
    set columns [expr {int(ceil(($x2 - $x1) / $step))}]
    set lines [expr {int(ceil(($y2 - $y1) / $step))}]

    # Mark each grid point with its well, or -1 in the substrate
    array set mark {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $wells $i] wx1 wy1 wx2 wy2
        set root [tap_root parent $i]
        for {set c [expr {int(ceil(($wx1 - $x1) / $step))}]} {$x1 + $c * $step <= $wx2} {incr c} {
            for {set r [expr {int(ceil(($wy1 - $y1) / $step))}]} {$y1 + $r * $step <= $wy2} {incr r} {
                set mark($c,$r) $root
            }
        }
    }

    # Bucket the taps by well, or as substrate taps
    set bucket 4.0
    foreach {layer kind} {nsubdiffcont n psubdiffcont p} {
        foreach b [dict get $boxes $layer] {
            lassign $b tx1 ty1 tx2 ty2
            set x [expr {($tx1 + $tx2) / 2.0}]
            set y [expr {($ty1 + $ty2) / 2.0}]
            set owner -1
            if {$kind eq "n"} {
                set owner ""
                for {set i 0} {$i < $count} {incr i} {
                    lassign [lindex $wells $i] wx1 wy1 wx2 wy2
                    if {$x >= $wx1 && $x <= $wx2 && $y >= $wy1 && $y <= $wy2} { set owner [tap_root parent $i]; break }
                }
                if {$owner eq ""} { continue }
            }
            lappend taps($owner,[expr {int(floor($x / $bucket))}],[expr {int(floor($y / $bucket))}]) [list $x $y]
            set tapped($owner) 1
        }
    }

    # Nearest tap of each grid point
    set worst 0.0
    set where {}
    for {set c 0} {$c <= $columns} {incr c} {
        set x [expr {min($x1 + $c * $step, $x2)}]
        for {set r 0} {$r <= $lines} {incr r} {
            set y [expr {min($y1 + $r * $step, $y2)}]
            set owner [expr {[info exists mark($c,$r)] ? $mark($c,$r) : -1}]
            if {![info exists tapped($owner)]} {
                set kind [expr {$owner < 0 ? "substrate" : "n-well"}]
                error "tap distance: the $kind at $x $y has no tap"
            }
            set bx [expr {int(floor($x / $bucket))}]
            set by [expr {int(floor($y / $bucket))}]
            set best 1e9
            for {set ring 0} {$ring < 10} {incr ring} {
                for {set i [expr {$bx - $ring}]} {$i <= $bx + $ring} {incr i} {
                    for {set j [expr {$by - $ring}]} {$j <= $by + $ring} {incr j} {
                        if {max(abs($i - $bx), abs($j - $by)) != $ring} { continue }
                        if {![info exists taps($owner,$i,$j)]} { continue }
                        foreach t $taps($owner,$i,$j) {
                            set d [expr {hypot([lindex $t 0] - $x, [lindex $t 1] - $y)}]
                            if {$d < $best} { set best $d }
                        }
                    }
                }
                if {$best <= $ring * $bucket} { break }
            }
            if {$best > $worst} {
                set worst $best
                set where [list [format %.2f $x] [format %.2f $y]]
            }
        }
    }
    return [list $worst $where]
}
