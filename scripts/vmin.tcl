#!/usr/bin/env tclsh
# Read Vmin of the column pair by a search over VDD

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts figures.tcl]

# Bisect the 10 mV levels from 0.6 to 0.9 V, one run a round; the first round also runs 0.9 V, and 1.0 and
# 1.1 V run only when 0.9 V fails. Five runs of bisection resolve the 31 levels.
set top 0.9
set floor 0.6
set step 0.01
set above {1.1 1.0}

proc fail {message} {
    puts stderr "vmin: $message"
    exit 1
}

# Lowest level that passes with every higher level passing; levels run from high to low. Empty if the first fails.
proc lowest_passing {levels verdicts} {
    set found {}
    foreach level $levels verdict $verdicts {
        if {!$verdict} { break }
        set found $level
    }
    return $found
}

# Level of a count of steps, printed without float noise
proc level {count step} {
    return [format %.4f [expr {$count * $step}]]
}

# Search with a runner that takes a list of levels and returns their verdicts. The bisection keeps a
# failing count below and a passing count above, and one step below the floor counts as failing.
proc search {runner top floor step above} {
    set high [expr {round($top / $step)}]
    set low [expr {round($floor / $step) - 1}]
    set middle [expr {($low + $high) / 2}]
    lassign [{*}$runner [list [level $high $step] [level $middle $step]]] top_passes middle_passes
    if {$top_passes} {
        if {$middle_passes} { set high $middle } else { set low $middle }
    } else {
        set pass [lowest_passing $above [{*}$runner $above]]
        if {$pass eq ""} { error "the column does not read at [lindex $above 0] V" }
        set index [lsearch -exact -real $above $pass]
        set next [expr {$index + 1 < [llength $above] ? [lindex $above [expr {$index + 1}]] : $top}]
        set high [expr {round($pass / $step)}]
        set low [expr {round($next / $step)}]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex [{*}$runner [list [level $middle $step]]] 0]} { set high $middle } else { set low $middle }
    }
    return [level $high $step]
}

# Judge one run: a simulation that stopped or any other ngspice error ends the search, a read that went
# wrong fails this supply. A measure that found no edge on Q is a failed read too, since Q never switched.
proc judge {output vdd} {
    if {[set line [ngspice_stop $output]] ne ""} {
        error "ngspice stopped at $vdd V: $line"
    }
    foreach line [regexp -all -inline -line {^(?:Error|ERROR)\M.*$} $output] {
        if {![string match "Error: measure *" $line]} { error "ngspice at $vdd V: $line" }
    }
    if {[catch {parse_figures $output {read_errors read_bits}} figures]} { error "$figures at $vdd V" }
    if {[dict get $figures read_bits] < 1} { error "no bit was checked at $vdd V" }
    set errors [dict get $figures read_errors]
    set missed [regexp -all -line {^Error: measure \S+ found nothing} $output]
    puts "vmin: $vdd V, $errors read errors, $missed edges not found"
    return [expr {$errors == 0 && $missed == 0}]
}

# Make the column-read deck at one supply from signoff's header and netlist
proc deck_text {vdd} {
    global root env
    set channel [open $env(SIGNOFF_HEADER)]
    set header [read $channel]
    close $channel
    if {![regsub -line {^\.param vdd=\S+$} $header ".param vdd=$vdd" header]} { fail "no '.param vdd=' line in $env(SIGNOFF_HEADER)" }
    set channel [open [file join $root benches column_read.sp]]
    set bench [read $channel]
    close $channel
    # take the tile from signoff's netlist, where it is the extracted layout
    regsub -line {^\.include \.\./netlist/array_tile\.sp$} $bench "" bench
    return [command_deck "* column read at $vdd V" $header $bench]
}

# Run a round of supplies side by side, one thread each; a run that ngspice can't finish stops the search
proc run_round {levels} {
    global env
    set names {}
    set script ""
    foreach vdd $levels {
        set name [file join $env(SIGNOFF_DIR) [format "vdd_%.4f" $vdd]]
        set channel [open $name.sp w]
        puts $channel [deck_text $vdd]
        close $channel
        lappend names $name
        append script "(ngspice -b '$name.sp' > '$name.log' 2>&1; echo \$? > '$name.rc') &\n"
    }
    puts "vmin: running [join $levels {, }] V"
    exec sh -c "${script}wait"
    set verdicts {}
    foreach vdd $levels name $names {
        set channel [open $name.rc]
        set code [string trim [read $channel]]
        close $channel
        set channel [open $name.log]
        set output [read $channel]
        close $channel
        if {$code ne "0"} { fail "ngspice exited with $code at $vdd V:\n[string range $output end-2000 end]" }
        if {[catch {judge $output $vdd} verdict]} { fail $verdict }
        lappend verdicts $verdict
    }
    return $verdicts
}

if {[info script] eq $argv0} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
        if {![info exists env($name)]} { fail "$name is not set; run under signoff" }
    }
    if {[catch {search run_round $top $floor $step $above} vmin]} { fail $vmin }
    puts [format "read_vmin_v = %.4f" $vmin]
}
