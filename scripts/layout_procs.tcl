# Drawing procedures of the drawn array

source [file join [file dirname [file normalize [info script]]] tap_distance.tcl]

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

# Largest tap distance of a cell: flatten a copy, save it and measure its saved geometry
proc tap_distance {cell step folder} {
    load $cell
    select top cell
    units microns
    set bounds [box values]
    flatten -nolabels ${cell}_flat
    load ${cell}_flat
    set path [file join $folder ${cell}_flat.mag]
    save $path
    load $cell
    cellname delete ${cell}_flat
    set geometry [read_mag $path {nwell nsubdiffcont psubdiffcont}]
    file delete $path
    return [tap_distance_of [dict get $geometry boxes] $bounds $step]
}

# Check and save the edit cell, then write its GDS only if every well and the substrate are within the
# latch-up distance of a tap, measured on a grid of the given step
proc write_checked {cell step} {
    drc_report
    writeall force
    lassign [tap_distance $cell $step [pwd]] distance where
    puts "largest tap distance: [format %.2f $distance] um at $where ($step um grid)"
    if {$distance > 15.0} { error "tap distance [format %.2f $distance] um exceeds 15 um" }
    load $cell
    gds write $cell.gds
    puts "wrote $cell.gds"
}

