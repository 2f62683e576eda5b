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

# Loads of the parts of a row that a column bench leaves out, per row: the other 7 tiles of the row with
# their cells and wire (rest), or their wire alone where the row's other 14 cells are simulated (wire).
# Rest is the whole row of the extracted array less the column pair's extracted tile and row end, and wire
# is that less 14 schematic cells as well, each a charge at tt in benches/array_loads.sp and benches/loads.sp.
set row_load_source "from signoff sim of array_loads (signoff/array_loads.toml) and loads at tt, commit 12fb581"
set row_load {
    rest {WLB 46.1f NW 167f VSSR 116f}
    wire {WLB 13.7f NW 0.8f VSSR 12.3f}
}

# Load every row net of a column: rows in own have a wordline of their own, the other rows share WLBH,
# and rows in wired have their other 14 cells in the bench
proc row_loads {own wired} {
    global row_load row_load_source
    set lines [list "* loads of each row's other 7 tiles, $row_load_source"]
    foreach kind {rest wire} {
        foreach {net value} [dict get $row_load $kind] { lappend lines ".param c_[string tolower $net]_$kind=$value" }
    }
    set shared 0
    for {set r 0} {$r < 64} {incr r} {
        set kind [expr {$r in $wired ? "wire" : "rest"}]
        if {$r in $own} {
            lappend lines "cwl_$kind$r WLB$r 0 {c_wlb_$kind}"
        } else {
            incr shared
        }
        lappend lines "cnw_$kind$r NW$r 0 {c_nw_$kind}" "cvssr_$kind$r VSSR$r 0 {c_vssr_$kind}"
    }
    lappend lines "cwl_restH WLBH 0 {$shared*c_wlb_rest}"
    return $lines
}

# End of a control section: ngspice's elapsed time of the run, which scripts/cpu_table.tcl sums for CI
proc control_end {} {
    return [list "rusage totalcputime" ".endc" ".end"]
}
