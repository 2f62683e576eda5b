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
