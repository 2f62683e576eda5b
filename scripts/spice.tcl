# SPICE writing procedures of pasnwell

proc bus {name high {low 0}} {
    set names {}
    for {set i $high} {$i >= $low} {incr i -1} { lappend names $name$i }
    return $names
}

# Fold long cards onto continuation lines
proc fold {line} {
    if {[string length $line] <= 100 || [string index $line 0] eq "*"} { return $line }
    set out {}
    set current {}
    foreach word [split $line " "] {
        if {$current ne {} && [string length "$current $word"] > 100} {
            lappend out $current
            set current "+ $word"
        } elseif {$current eq {}} {
            set current $word
        } else {
            append current " $word"
        }
    }
    lappend out $current
    return [join $out \n]
}

proc write_file {path lines} {
    # fold cards only, since ngspice's control language takes no continuation lines
    set folded {}
    set control 0
    foreach line $lines {
        if {[string match -nocase ".control*" $line]} { set control 1 }
        lappend folded [expr {$control ? $line : [fold $line]}]
        if {[string match -nocase ".endc*" $line]} { set control 0 }
    }
    set channel [open $path w]
    puts $channel [join $folded \n]
    close $channel
    puts "wrote [file tail $path]"
}
