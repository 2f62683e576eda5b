# Saved geometry and tap distance

# Read a saved Magic cell: its boxes on some layers and its labels, in um
proc read_mag {path layers} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {^magic\n} $text]} { error "$path is not a saved Magic cell" }
    set unit 0.01
    if {[regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} {
        set unit [expr {0.01 * $numerator / $denominator}]
    }
    set boxes [dict create]
    foreach layer $layers { dict set boxes $layer {} }
    set labels [dict create]
    set layer ""
    set number {-?\d+}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} { continue }
        if {[string match "rect *" $line] && [dict exists $boxes $layer]} {
            if {![regexp "^rect ($number) ($number) ($number) ($number)$" $line -> x1 y1 x2 y2] || $x1 >= $x2 || $y1 >= $y2} {
                error "$path: garbled box \"$line\""
            }
            dict lappend boxes $layer [lmap v [list $x1 $y1 $x2 $y2] { expr {$v * $unit} }]
        } elseif {[string match "rlabel *" $line]} {
            if {![regexp "^rlabel (\\S+)(?: s)? ($number) ($number) ($number) ($number) \\d+ (\\S+)$" $line -> on x1 y1 x2 y2 name]} {
                error "$path: garbled label \"$line\""
            }
            dict set labels $name [list $on {*}[lmap v [list $x1 $y1 $x2 $y2] { expr {$v * $unit} }]]
        }
    }
    return [dict create boxes $boxes labels $labels]
}

# Largest distance from a point of an n-well to a contacted n-tap of the same well, and from a
# point of the substrate inside the bounds to a contacted p-tap, over a grid of the given step.
# Returns the distance and the point.
proc tap_distance_of {boxes bounds step} {
    foreach layer {nwell nsubdiffcont psubdiffcont} {
        if {![dict exists $boxes $layer]} { error "tap distance: no $layer boxes given" }
    }
    set wells [dict get $boxes nwell]
    set count [llength $wells]
    if {$count == 0} { error "tap distance: no n-well" }

    # Group touching well boxes into wells
    for {set i 0} {$i < $count} {incr i} { set parent($i) $i }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $wells $i] ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $wells $j] bx1 by1 bx2 by2
            if {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2} {
                set a $i
                while {$parent($a) != $a} { set a $parent($a) }
                set b $j
                while {$parent($b) != $b} { set b $parent($b) }
                set parent($a) $b
            }
        }
    }
    for {set i 0} {$i < $count} {incr i} {
        set root $i
        while {$parent($root) != $root} { set root $parent($root) }
        set well($i) $root
    }

    # Grid over the bounds and every box
    lassign $bounds x1 y1 x2 y2
    dict for {layer list} $boxes {
        foreach b $list {
            set x1 [expr {min($x1, [lindex $b 0])}]; set y1 [expr {min($y1, [lindex $b 1])}]
            set x2 [expr {max($x2, [lindex $b 2])}]; set y2 [expr {max($y2, [lindex $b 3])}]
        }
    }
    set columns [expr {int(ceil(($x2 - $x1) / $step - 1e-9))}]
    set lines [expr {int(ceil(($y2 - $y1) / $step - 1e-9))}]
    for {set c 0} {$c <= $columns} {incr c} { set column_x($c) [expr {min($x1 + $c * $step, $x2)}] }
    for {set r 0} {$r <= $lines} {incr r} { set line_y($r) [expr {min($y1 + $r * $step, $y2)}] }

    # Mark each grid point with its well; unmarked points are substrate (-1)
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $wells $i] wx1 wy1 wx2 wy2
        for {set c [expr {max(0, int(floor(($wx1 - $x1) / $step)))}]} {$c <= $columns && $column_x($c) <= $wx2} {incr c} {
            if {$column_x($c) < $wx1} { continue }
            for {set r [expr {max(0, int(floor(($wy1 - $y1) / $step)))}]} {$r <= $lines && $line_y($r) <= $wy2} {incr r} {
                if {$line_y($r) >= $wy1} { set mark($c,$r) $well($i) }
            }
        }
    }

    # Bucket the taps by their well, or as substrate taps; an n-tap outside every well ties nothing
    set bucket 4.0
    foreach {layer kind} {nsubdiffcont n psubdiffcont p} {
        foreach b [dict get $boxes $layer] {
            set x [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
            set y [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]
            set owner -1
            if {$kind eq "n"} {
                set owner ""
                for {set i 0} {$i < $count} {incr i} {
                    lassign [lindex $wells $i] wx1 wy1 wx2 wy2
                    if {$x >= $wx1 && $x <= $wx2 && $y >= $wy1 && $y <= $wy2} { set owner $well($i); break }
                }
                if {$owner eq ""} { continue }
            }
            lappend taps($owner,[expr {int(floor($x / $bucket))}],[expr {int(floor($y / $bucket))}]) [list $x $y]
            set tapped($owner) 1
        }
    }

    # Nearest tap of each grid point, searched in square rings of buckets around the point's own
    set worst -1.0
    set where {}
    for {set c 0} {$c <= $columns} {incr c} {
        set x $column_x($c)
        set bx [expr {int(floor($x / $bucket))}]
        for {set r 0} {$r <= $lines} {incr r} {
            set y $line_y($r)
            set owner [expr {[info exists mark($c,$r)] ? $mark($c,$r) : -1}]
            if {![info exists tapped($owner)]} {
                error "tap distance: the [expr {$owner < 0 ? "substrate" : "n-well"}] at [format {%.2f %.2f} $x $y] has no tap"
            }
            set by [expr {int(floor($y / $bucket))}]
            set best Inf
            for {set ring 0} {$ring <= 100} {incr ring} {
                for {set i [expr {$bx - $ring}]} {$i <= $bx + $ring} {incr i} {
                    for {set j [expr {$by - $ring}]} {$j <= $by + $ring} {incr j} {
                        if {max(abs($i - $bx), abs($j - $by)) != $ring || ![info exists taps($owner,$i,$j)]} { continue }
                        foreach t $taps($owner,$i,$j) {
                            set d [expr {hypot([lindex $t 0] - $x, [lindex $t 1] - $y)}]
                            if {$d < $best} { set best $d }
                        }
                    }
                }
                # Taps in further rings lie at least this far away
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
