# Figures printed by ngspice and tabled by signoff

package require csv

# Whole text of a file, which must be readable
proc read_text {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Rows of one of signoff's values.csv as lists of row, where, value and unit
proc read_values {path} {
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { error "$path does not start with the header of signoff's values" }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} { error "$path: cannot read '$line'" }
        lassign $fields row where value unit
        if {$row eq "" || $where eq "" || ![string is double -strict $value]} { error "$path: cannot read '$line'" }
        lappend rows [list $row $where $value $unit]
    }
    if {![llength $rows]} { error "$path holds no value" }
    return $rows
}

# Take 'name = number' figures from ngspice's output, each exactly once
proc parse_figures {text names} {
    set figures {}
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (\\S*)\\s*$" $text]
        if {[llength $found] != 2} { error "expected one line '$name = number', found [expr {[llength $found] / 2}]" }
        set value [lindex $found 1]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} { error "$name is not a number: '$value'" }
        dict set figures $name $value
    }
    return $figures
}

# Line of ngspice's output that says a run stopped, or empty
proc ngspice_stop {output} {
    if {[regexp -nocase -line {^.*(timestep too small|simulation\(s\) aborted|fatal error|undefined parameter|singular matrix).*$} $output line]} {
        return $line
    }
    return ""
}

# Deck of a command bench: a title, signoff's header, its netlist and the kit's cells, then a generated bench
# less its title line, whose includes of the project's levels are taken from the project
proc command_deck {title header bench} {
    global root env
    set body [string range $bench [expr {[string first \n $bench] + 1}] end]
    regsub -all -line {^\.include \.\./netlist/} $body ".include $root/netlist/" body
    set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    return "$title\n$header\n.include $env(SIGNOFF_NETLIST)\n.include $kit\n$body"
}

# Largest square in each lobe of the butterfly of curve A (x, ya) and curve B mirrored about x = y (yb, x).
# Returns a dict with upper and lower, each {side x0 y0} with (x0, y0) the lower left corner, and the worse lobe.
proc largest_square {x ya yb} {
    set root2 [expr {sqrt(2)}]

    # rotate by 45 degrees; u runs across the diagonal and falls along A, v runs along it
    set ua {}
    set ub {}
    set vb {}
    foreach xi $x a $ya b $yb {
        lappend ua [expr {($a - $xi) / $root2}]
        lappend ub [expr {($xi - $b) / $root2}]
        lappend vb [expr {($xi + $b) / $root2}]
    }
    set count [llength $x]
    for {set j 1} {$j < $count} {incr j} {
        if {[lindex $ub $j] <= [lindex $ub [expr {$j - 1}]]} { error "curve B does not fall at [lindex $x $j] V" }
    }

    # diagonal from B to A at each point of A within the span of B, and the corners on B
    set gaps {}
    foreach xi $x a $ya u $ua {
        if {$u < [lindex $ub 0] || $u > [lindex $ub end]} {
            lappend gaps {}
            continue
        }
        set low 0
        set high [expr {$count - 1}]
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {[lindex $ub $middle] <= $u} { set low $middle } else { set high $middle }
        }
        set u0 [lindex $ub $low]
        set u1 [lindex $ub $high]
        set share [expr {$u1 > $u0 ? ($u - $u0) / ($u1 - $u0) : 0}]
        set bx [expr {[lindex $yb $low] + $share * ([lindex $yb $high] - [lindex $yb $low])}]
        set by [expr {[lindex $x $low] + $share * ([lindex $x $high] - [lindex $x $low])}]
        lappend gaps [list [expr {$xi - $bx}] $xi $a $bx $by]
    }

    # take the metastable crossing nearest x = y; the gap is positive in the upper lobe
    set middle -1
    for {set i 0} {$i < $count - 1} {incr i} {
        set this [lindex $gaps $i 0]
        set next [lindex $gaps [expr {$i + 1}] 0]
        if {$this eq "" || $next eq "" || $this <= 0 || $next > 0} { continue }
        if {$middle < 0 || abs([lindex $ua $i]) < abs([lindex $ua $middle])} { set middle $i }
    }
    if {$middle < 0} { error "the butterfly has no metastable crossing" }

    # largest square of each lobe
    set upper {0 0 0}
    set lower {0 0 0}
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $gaps $i] eq ""} { continue }
        lassign [lindex $gaps $i] side ax ay bx by
        if {$i <= $middle && $side > [lindex $upper 0]} { set upper [list $side $bx $by] }
        if {$i > $middle && -$side > [lindex $lower 0]} { set lower [list [expr {-$side}] $ax $ay] }
    }
    if {[lindex $upper 0] <= 0 || [lindex $lower 0] <= 0} { error "the butterfly lacks a lobe" }
    set worse [expr {[lindex $lower 0] < [lindex $upper 0] ? "lower" : "upper"}]
    return [dict create upper $upper lower $lower worse $worse]
}
