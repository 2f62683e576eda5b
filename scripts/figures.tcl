# Figures printed by ngspice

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
