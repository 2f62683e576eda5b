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

# Rows of the macro benches: selected, unselected and written, unselected neighbour, shared driver of the held rows
set selected 21
set unselected 42
set neighbour 22
set shared 0
set own [list $selected $unselected $neighbour]
set checker 0x5555
set period 1000

# Row driver and level shifter of each given row; the shared row's nets end in H, and %s in the shifter's VNW
# node stands for the row's suffix
proc row_drivers {rows {vnw vnw_rail}} {
    global shared
    set lines {}
    foreach r $rows {
        set suffix [expr {$r == $shared ? "H" : $r}]
        lappend lines "xrd$r PL[expr {$r & 7}] PH[expr {$r >> 3}] WLEN WEN ROW$suffix WLB$suffix WSEL$suffix WSELB$suffix vdd_rail 0 row_driver"
        lappend lines "xls$r ROW$suffix SEL$suffix SELB$suffix vdd_rail [string map [list %s $suffix] $vnw] 0 level_shifter"
    }
    return $lines
}

# End of a control section: ngspice's elapsed time of the run, which scripts/cpu_table.tcl sums for CI
proc control_end {} {
    return [list "rusage totalcputime" ".endc" ".end"]
}
