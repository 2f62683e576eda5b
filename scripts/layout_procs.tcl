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

proc device {type instance x y} {
    global sizes devices
    lassign [dict get $sizes $instance] w l
    set key $type/$w/$l
    # Make each device in the default units, since in microns the generator drops its contacts to metal1
    if {![info exists devices($key)]} {
        units default
        set devices($key) [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
            w $w l $l nf 1 guard 0 topc 0 botc 0]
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

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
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
    select top cell
    delete
    units microns
}
