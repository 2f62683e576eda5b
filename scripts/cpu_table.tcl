#!/usr/bin/env tclsh
# Simulation time of each sign-off configuration and bench

# ngspice's own elapsed seconds of one run, which the benches print with 'rusage totalcputime' as their last
# line. A run is single-threaded, so this is its processor time while no more runs than cores share the machine.
set pattern {^Total elapsed time \(seconds\) = ([0-9.]+)\s*$}

proc fail {message} {
    puts stderr "cpu_table: $message"
    exit 1
}

# Every ngspice log under a folder, less the logs of command benches' own output
proc logs {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            lappend found {*}[logs $path]
        } elseif {[file extension $path] eq ".log" && [file tail $path] ne "command.log"} {
            lappend found $path
        }
    }
    return $found
}

# Seconds and runs under each configuration and group (spec/BENCH, faults/NAME or a check), as a dictionary
# keyed by {configuration group}. A log with more than one timing line, or a garbled one, fails.
proc tally {top} {
    global pattern
    if {![file isdirectory $top]} { error "no folder $top" }
    set table [dict create]
    foreach configuration [lsort [glob -nocomplain -types d -directory $top -tails *]] {
        foreach path [logs [file join $top $configuration]] {
            set parts [file split [string range $path [string length [file join $top $configuration]] end]]
            set parts [lrange $parts 1 end]
            set group [expr {[llength $parts] > 2 && [lindex $parts 0] in {spec faults} ? [join [lrange $parts 0 1] /] : [lindex $parts 0]}]
            set channel [open $path]
            set lines [regexp -all -inline -line {^Total elapsed time.*$} [read $channel]]
            close $channel
            if {[llength $lines] == 0} { continue }
            if {[llength $lines] > 1} { error "$path has [llength $lines] timing lines" }
            if {![regexp $pattern [lindex $lines 0] -> seconds]} { error "$path has a garbled timing line: [lindex $lines 0]" }
            set key [list $configuration $group]
            if {![dict exists $table $key]} { dict set table $key {0 0.0} }
            lassign [dict get $table $key] runs total
            dict set table $key [list [incr runs] [expr {$total + $seconds}]]
        }
    }
    if {[dict size $table] == 0} { error "no timed ngspice run under $top" }
    return $table
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 1} { fail "usage: cpu_table.tcl FOLDER (for example build/signoff)" }
    if {[catch {tally [lindex $argv 0]} table]} { fail $table }
    puts [format "%-22s %-32s %6s %10s" configuration group runs minutes]
    set sum 0.0
    dict for {key value} $table {
        lassign $key configuration group
        lassign $value runs seconds
        set sum [expr {$sum + $seconds}]
        puts [format "%-22s %-32s %6d %10.2f" $configuration $group $runs [expr {$seconds / 60.0}]]
    }
    puts [format "%-22s %-32s %6s %10.2f" total "" "" [expr {$sum / 60.0}]]
}
