#!/usr/bin/env tclsh
# Read Vmin of the column pair by bisection of VDD

set root [file dirname [file dirname [file normalize [info script]]]]
set low 0.5
set high 0.9
set ceiling 1.1
set steps 5

proc fail {message} {
    puts stderr "vmin: $message"
    exit 1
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

# Bisect between a failing low and a passing high supply, with a fixed count of steps
proc bisect {low high steps passes} {
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$passes $middle]} { set high $middle } else { set low $middle }
    }
    return $high
}

# Judge one run: a simulation that stopped ends the search, a read that went wrong fails this supply.
# A measure that found no edge on Q is a failed read too, since Q never switched.
proc judge {output vdd} {
    if {[regexp -nocase -line {^.*(timestep too small|simulation\(s\) aborted|fatal error|undefined parameter).*$} $output line]} {
        error "ngspice stopped at $vdd V: $line"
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
    set body [string range $bench [expr {[string first \n $bench] + 1}] end]
    regsub -all -line {^\.include \.\./netlist/} $body ".include $root/netlist/" body
    set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    return "* column read at $vdd V\n$header\n.include $env(SIGNOFF_NETLIST)\n.include $kit\n$body"
}

# Run one supply; a run that ngspice can't finish stops the search
proc reads_correctly {vdd} {
    global env
    set name [format "vdd_%.4f" $vdd]
    set path [file join $env(SIGNOFF_DIR) $name.sp]
    set channel [open $path w]
    puts $channel [deck_text $vdd]
    close $channel
    puts "vmin: running $name"
    if {[catch {exec ngspice -b $path 2>@1} output]} { fail "ngspice failed at $vdd V:\n[string range $output end-2000 end]" }
    set channel [open [file join $env(SIGNOFF_DIR) $name.log] w]
    puts $channel $output
    close $channel
    if {[catch {judge $output $vdd} verdict]} { fail $verdict }
    return $verdict
}

if {[info script] eq $argv0} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
        if {![info exists env($name)]} { fail "$name is not set; run under signoff" }
    }
    if {![reads_correctly $high]} {
        if {![reads_correctly $ceiling]} { fail "the column does not read at $ceiling V" }
        set low $high
        set high $ceiling
    }
    puts [format "read_vmin_v = %.4f" [bisect $low $high $steps reads_correctly]]
}
