#!/usr/bin/env tclsh
# Standby leakage of the whole macro, per bit

# Instances of each group in the macro, against one in the standby bench
set counts {i_array_na 8 i_rowsel_na 1 i_rowidle_na 63 i_colper_na 8 i_control_na 1}
set bits 1024
source [file join [file dirname [file normalize [info script]]] figures.tcl]

proc fail {message} {
    puts stderr "standby_scale: $message"
    exit 1
}

# Read the group currents that the bench printed, each exactly once
proc read_figures {path names} {
    if {![file readable $path]} { fail "cannot read $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {parse_figures $text $names} figures]} { fail "$figures in $path" }
    dict for {name value} $figures {
        if {$value < 0} { fail "$name is negative ($value): a supply sinks current, so the bench is wrong" }
    }
    return $figures
}

# Scale every group to its count in the macro; suffix picks the run a decade lower in gmin
proc per_bit {figures counts bits {suffix ""}} {
    set total 0.0
    dict for {name count} $counts { set total [expr {$total + $count * [dict get $figures $name$suffix]}] }
    return [expr {$total / $bits}]
}

if {[info script] eq $argv0} {
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) run.log]
    } else {
        fail "give the bench's log, or run under signoff with SIGNOFF_DIR set"
    }
    set names [dict keys $counts]
    set figures [read_figures $path [concat $names [lmap name $names {string cat $name _low_gmin}]]]
    set leak [per_bit $figures $counts $bits]
    set leak_low [per_bit $figures $counts $bits _low_gmin]
    if {$leak <= 0} { fail "no standby current" }
    puts [format "leak_na_per_bit = %.6g" $leak]
    puts [format "gmin_change_pct = %.6g" [expr {100.0 * abs($leak_low / $leak - 1)}]]
}
