#!/usr/bin/env tclsh
# Tests of pasnwell's own scripts and netlists

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set passed 0
set failed 0
set misses {}

proc check {name condition {detail ""}} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name $detail"
    }
}

# Run a script and return {exit-code output}
proc run {args} {
    set code [catch {exec tclsh {*}$args 2>@1} output]
    return [list $code $output]
}

# Standby scaling: a known answer, then inputs that must fail
puts "standby scaling"
lassign [run $root/scripts/standby_scale.tcl $cases/standby_known.log] code output
check "standby known answer" {$code == 0 && [regexp {^leak_na_per_bit = (\S+)$} $output -> value] && abs($value - 6.046875) < 1e-4} $output
foreach bad {missing garbled twice negative} {
    lassign [run $root/scripts/standby_scale.tcl $cases/standby_$bad.log] code output
    check "standby $bad input fails" {$code != 0} $output
}
lassign [run $root/scripts/standby_scale.tcl $cases/no_such_file.log] code output
check "standby absent log fails" {$code != 0} $output

# Vmin search: parsing and bisection against a supply of known threshold
puts "vmin search"
source $root/scripts/vmin.tcl
set channel [open $cases/vmin_output.log]
set text [read $channel]
close $channel
set figures [parse_figures $text {read_errors read_bits}]
check "vmin parses its figures" {[dict get $figures read_errors] == 0 && [dict get $figures read_bits] == 6}
set channel [open $cases/vmin_garbled.log]
set text [read $channel]
close $channel
check "vmin refuses a garbled figure" {[catch {parse_figures $text {read_errors read_bits}}]}
check "vmin refuses a missing figure" {[catch {parse_figures "read_bits = 6" {read_errors read_bits}}]}
foreach threshold {0.6237 0.812} {
    set found [bisect 0.5 0.9 5 [list apply {{threshold vdd} { expr {$vdd >= $threshold} }} $threshold]]
    check "vmin bisection finds $threshold" {$found >= $threshold && $found - $threshold <= 0.4 / 32 + 1e-9} "found $found"
}

# Netlists: junction areas on every device, no m= on a subcircuit of the project
puts "netlist rules"
foreach path [glob $root/netlist/*.sp] {
    set channel [open $path]
    set text [string map {"\n+" " "} [read $channel]]
    close $channel
    set bare {}
    set multiplied {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^x\S*\s.*sky130_fd_pr__[np]fet_01v8} $line]} {
            foreach key {ad as pd ps w l} {
                if {![regexp -nocase "\\s$key=\\S+" $line]} { lappend bare [lindex $line 0] }
            }
        } elseif {[regexp -nocase {^x\S*\s.*\sm\s*=} $line]} {
            lappend multiplied [lindex $line 0]
        }
    }
    check "[file tail $path] gives sizes and junctions" {[llength $bare] == 0} [lsort -unique $bare]
    check "[file tail $path] has no m=" {[llength $multiplied] == 0} $multiplied
}

# Generated files equal what their scripts make now
puts "generated files"
set scratch [file join $root build tests generated]
file delete -force $scratch
file mkdir $scratch/scripts $scratch/netlist $scratch/benches
foreach script {spice.tcl gen_netlists.tcl gen_benches.tcl} { file copy $root/scripts/$script $scratch/scripts/ }
exec tclsh $scratch/scripts/gen_netlists.tcl
exec tclsh $scratch/scripts/gen_benches.tcl
foreach path [concat [glob $scratch/netlist/*.sp] [glob $scratch/benches/*.sp]] {
    set relative [file join [file tail [file dirname $path]] [file tail $path]]
    set channel [open $path]
    set made [read $channel]
    close $channel
    set committed ""
    if {[file exists $root/$relative]} {
        set channel [open $root/$relative]
        set committed [read $channel]
        close $channel
    }
    check "$relative is up to date" {$made eq $committed}
}

# Report, with the listed misses that do not fail
foreach miss $misses { puts "listed miss: $miss" }
file mkdir [file join $root build tests]
set summary "$passed passed, $failed failed"
set channel [open [file join $root build tests summary.txt] w]
puts $channel $summary
close $channel
puts $summary
exit [expr {$failed > 0}]
