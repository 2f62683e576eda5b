#!/usr/bin/env tclsh
# Worst junction of the power-up bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts figures.tcl]

proc fail {message} {
    puts stderr "powerup_junctions: $message"
    exit 1
}

# A plain number as ngspice prints it; nan and inf are refused
proc number {text} { regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $text }


# Junctions of the bench as anode cathode -> probes, from the generated table
proc read_table {text} {
    set table [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} { continue }
        set words [split [regsub -all {\s+} [string trim $line] " "]]
        if {[llength $words] < 2} { error "a junction line has no cathode: '$line'" }
        dict set table [lrange $words 0 1] [lrange $words 2 end]
    }
    if {[dict size $table] == 0} { error "the junction table is empty" }
    return $table
}

# Every junction's bias and every probe's peak and charge, each printed exactly once
proc read_output {text table} {
    set biases [dict create]
    set currents [dict create]
    foreach line [split $text \n] {
        if {[string match "junction *" $line]} {
            if {![regexp {^junction (\S+) (\S+) (\S+)$} $line -> anode cathode bias] || ![number $bias]} {
                error "unparsed line '$line'"
            }
            set pair [list $anode $cathode]
            if {![dict exists $table $pair]} { error "junction $anode to $cathode is not in the table" }
            if {[dict exists $biases $pair]} { error "junction $anode to $cathode is printed twice" }
            dict set biases $pair $bias
        } elseif {[string match "current *" $line]} {
            if {![regexp {^current (\S+) (\S+) (\S+)$} $line -> probe peak charge]
                    || ![number $peak] || ![number $charge]} {
                error "unparsed line '$line'"
            }
            if {[dict exists $currents $probe]} { error "probe $probe is printed twice" }
            dict set currents $probe [list $peak $charge]
        }
    }
    if {[dict size $biases] != [dict size $table]} {
        error "[dict size $biases] of [dict size $table] junctions were printed"
    }
    dict for {pair probes} $table {
        foreach probe $probes {
            if {$probe ne "unprobed" && ![dict exists $currents $probe]} { error "no current for $probe" }
        }
    }
    return [list $biases $currents]
}

# Largest forward bias, over every junction or only those whose every device has a probe, as {pair bias}
proc worst {biases table {probed 0}} {
    set found {}
    set largest -1e30
    dict for {pair bias} $biases {
        set probes [dict get $table $pair]
        if {$probed && ([llength $probes] == 0 || "unprobed" in $probes)} { continue }
        if {$bias > $largest} {
            set largest $bias
            set found $pair
        }
    }
    if {$found eq {}} { error "no junction to judge" }
    return [list $found $largest]
}

# Forward current of a junction: the sum of its devices' peaks, an upper bound of the peak of the sum, and of their charges
proc junction_current {pair table currents} {
    set peak 0.0
    set charge 0.0
    foreach probe [dict get $table $pair] {
        lassign [dict get $currents $probe] one total
        set peak [expr {$peak + $one}]
        set charge [expr {$charge + $total}]
    }
    return [list $peak $charge]
}

proc name {node} { regsub {^v\((.*)\)$} $node {\1} }

if {[info script] eq $argv0} {
    if {[llength $argv] == 2} {
        lassign $argv log table_path
    } elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
        set log [file join $env(SIGNOFF_DIR) run.log]
        set table_path [file join $root benches powerup_junctions.txt]
    } else {
        fail "give the bench's log and its junction table, or run under signoff with SIGNOFF_DIR set"
    }
    if {[catch {
        set table [read_table [read_text $table_path]]
        lassign [read_output [read_text $log] $table] biases currents
        lassign [worst $biases $table] pair bias
        lassign [worst $biases $table 1] probed probed_bias
        lassign [junction_current $probed $table $currents] peak charge
    } message]} {
        fail $message
    }
    puts "powerup: worst junction [name [lindex $pair 0]] to [name [lindex $pair 1]], worst with device probes [name [lindex $probed 0]] to [name [lindex $probed 1]]"
    puts [format "junction_forward_v = %.4f" $bias]
    puts [format "probed_junction_v = %.4f" $probed_bias]
    puts [format "probed_junction_ua = %.5g" [expr {$peak * 1e6}]]
    puts [format "probed_junction_pc = %.5g" [expr {$charge * 1e12}]]
}
