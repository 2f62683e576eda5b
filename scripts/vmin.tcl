#!/usr/bin/env tclsh
# Read Vmin of the column pair by a search over VDD

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts figures.tcl]

# Bisect the 10 mV levels from 0.61 to 0.9 V, one run a round; the first round runs 0.9 V beside the middle
# level, 0.75 V, whose wordline delays the search prints, and 1.0 and 1.1 V run only when 0.9 V fails.
# Five runs of bisection resolve the 30 levels.
set top 0.9
set floor 0.61
set step 0.01
set above {1.1 1.0}
set timed {0.75 0.9}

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

# First signal along the path that missed its level in a failing run: the wordline enable and the write
# enable must reach 90% of VDD, the wordline fall below 10%, the read bitline and the sense output pass VDD/2.
# A write that failed with every enable and the wordline in place is the cell's own write.
proc failing_signal {figures vdd} {
    set high [expr {0.9 * $vdd}]
    set half [expr {$vdd / 2}]
    if {[dict get $figures wlen_peak_v] < $high} { return "wordline enable" }
    if {[dict get $figures write_errors] > 0 && [dict get $figures wen_peak_v] < $high} { return "write enable" }
    if {[dict get $figures wordline_low_v] > 0.1 * $vdd} { return "wordline" }
    if {[dict get $figures write_errors] > 0} { return "cell write" }
    if {[dict get $figures bitline_peak_v] < $half} { return "bitline swing" }
    if {[dict get $figures sense_peak_v] < $half} { return "sense" }
    return "Q"
}

# Judge one run: a simulation that stopped or any other ngspice error ends the search, a read or a write that
# went wrong fails this supply and names the signal that failed. A measure that found no edge on Q is a failed
# read too, since Q never switched; the wordline delay is kept for the levels that the search prints.
proc judge {output vdd} {
    global wordline_delays
    if {[set line [ngspice_stop $output]] ne ""} {
        error "ngspice stopped at $vdd V: $line"
    }
    foreach line [regexp -all -inline -line {^(?:Error|ERROR)\M.*$} $output] {
        if {![string match "Error: measure *" $line]} { error "ngspice at $vdd V: $line" }
    }
    set names {read_errors read_bits write_errors wlen_peak_v wordline_low_v wen_peak_v bitline_peak_v sense_peak_v}
    if {[catch {parse_figures $output $names} figures]} { error "$figures at $vdd V" }
    if {[dict get $figures read_bits] < 1} { error "no bit was checked at $vdd V" }
    set errors [dict get $figures read_errors]
    set write_errors [dict get $figures write_errors]
    set missed [regexp -all -line {^Error: measure \S+ found nothing} $output]
    if {![regexp -all -line {^Error: measure t_wordline found nothing} $output]} {
        if {[catch {parse_figures $output {t_wordline_ns}} delay]} { error "$delay at $vdd V" }
        dict set wordline_delays [format %.2f $vdd] [dict get $delay t_wordline_ns]
    }
    set passes [expr {$errors == 0 && $write_errors == 0 && $missed == 0}]
    set verdict [expr {$passes ? "passes" : "fails at the [failing_signal $figures $vdd]"}]
    puts "vmin: $vdd V, $errors read errors, $write_errors write errors, $missed edges not found, $verdict"
    return $passes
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
    # take the tile and the row end from signoff's netlist, where they are the extracted layout
    regsub -all -line {^\.include \.\./netlist/(array_tile|row_end)\.sp$} $bench "" bench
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
    set wordline_delays [dict create]
    if {[catch {search run_round $top $floor $step $above} vmin]} { fail $vmin }
    puts [format "read_vmin_v = %.4f" $vmin]

    # CLK 50% to the wordline 50% at the levels that the first round ran
    foreach vdd $timed {
        set key [format %.2f $vdd]
        if {[dict exists $wordline_delays $key]} {
            puts [format "t_wordline_%s_ns = %s" [string map {. v} $key] [dict get $wordline_delays $key]]
        }
    }
}
