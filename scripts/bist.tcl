#!/usr/bin/env tclsh
# Self-test controller benches in Icarus

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts figures.tcl]
set kit_verilog [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}] sky130A libs.ref sky130_fd_sc_hd verilog]
set liberty [file join [file dirname $kit_verilog] lib sky130_fd_sc_hd__tt_025C_1v80.lib]

set model [file join $root model pasnwell.sv]
set rtl [file join $root rtl pasnwell_bist.sv]
set memory [file join $root benches bist_memory.sv]
set cells [list -DFUNCTIONAL -DUNIT_DELAY=#1 [file join $kit_verilog primitives.v] [file join $kit_verilog sky130_fd_sc_hd.v]]

# Runs as {name, top, parameters, controller}, where the controller is rtl or gates
set logic_runs {
    {logic_rtl_slow bist_tb {FAST=0} rtl}
    {logic_rtl_fast bist_tb {FAST=1} rtl}
    {logic_gates_slow bist_tb {FAST=0} gates}
    {logic_gates_fast bist_tb {FAST=1} gates}
}
set reset_runs {
    {reset_rtl bist_reset_tb {} rtl}
    {reset_gates bist_reset_tb {} gates}
}

proc fail {message} {
    puts stderr "bist: $message"
    exit 1
}

# Take the one line 'name = count' of a simulation's output. A missing, doubled or garbled count fails,
# and so does any other line that says error or fatal.
proc read_count {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^$name = (0|\[1-9\]\[0-9\]*)\$" $line -> value]} {
            lappend values $value
        } elseif {[regexp "^\\s*$name\\M" $line]} {
            error "garbled count '$line'"
        } elseif {[regexp -nocase {\m(error|fatal)} $line]} {
            error "the simulation says '$line'"
        }
    }
    if {[llength $values] != 1} { error "expected one line '$name = count', found [llength $values]" }
    return [lindex $values 0]
}

# Sum the counts of every log, and print both figures once all are read
proc judge {logic_logs reset_logs} {
    if {[llength $logic_logs] == 0 || [llength $reset_logs] == 0} { error "a logic bench log and a reset test log are both needed" }
    set failures 0
    foreach path $logic_logs {
        if {[catch {read_count [read_text $path] failures} count]} { error "$path: $count" }
        incr failures $count
    }
    set unknown 0
    foreach path $reset_logs {
        if {[catch {read_count [read_text $path] unknown_outputs} count]} { error "$path: $count" }
        incr unknown $count
    }
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

# Map the controller onto the kit's cells at the typical corner
proc synthesize {folder} {
    global rtl liberty
    if {![file readable $liberty]} { error "no Liberty file at $liberty" }
    set script "read_slang $rtl; synth -top pasnwell_bist; dfflibmap -liberty $liberty; abc -liberty $liberty;\
        opt_clean; select -assert-none t:\$*; write_verilog -noattr [file join $folder bist_gates.v]"
    puts "bist: synthesising the controller on sky130_fd_sc_hd, typical Liberty"
    if {[catch {exec yosys -q -l [file join $folder synth.log] -p $script 2>@1} output]} {
        error "yosys failed:\n[string range $output end-2000 end]"
    }
}

# Compile and run one simulation, leaving NAME.log in the folder
proc simulate {folder run} {
    global model rtl memory cells root
    lassign $run name top parameters controller
    set sources [list $model $memory [file join $root benches $top.sv]]
    if {$controller eq "rtl"} {
        set sources [concat [list $rtl] $sources]
    } else {
        set sources [concat $cells [list [file join $folder bist_gates.v]] $sources]
    }
    set binary [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    set options [lmap parameter $parameters { string cat -P $top . $parameter }]
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -s $top {*}$options -o $binary {*}$sources 2>@1} output]} {
        error "$name does not compile:\n$output"
    }
    if {[string trim $output] ne ""} { puts $output }
    if {[catch {exec vvp -n $binary > $log 2>@1}]} {
        error "$name ended with a failure:\n[string range [read_text $log] end-2000 end]"
    }
    return $log
}

if {[info script] eq $argv0} {
    # judge logs given on the command line, or simulate
    if {[llength $argv] > 0} {
        set logic_logs {}
        set reset_logs {}
        foreach {option path} $argv {
            switch -- $option {
                --logic { lappend logic_logs $path }
                --reset { lappend reset_logs $path }
                default { fail "usage: tclsh scripts/bist.tcl \[--logic LOG\]... \[--reset LOG\]..." }
            }
        }
        if {[catch {judge $logic_logs $reset_logs} message]} { fail $message }
        exit 0
    }

    foreach tool {iverilog vvp yosys} {
        if {[auto_execok $tool] eq ""} { fail "$tool is not on the path" }
    }
    if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
    set folder [file join $root build bist]
    if {[info exists env(SIGNOFF_DIR)]} { set folder $env(SIGNOFF_DIR) }
    file mkdir $folder
    if {[catch {synthesize $folder} message]} { fail $message }

    # run every simulation and report its own count
    foreach {kind runs figure} [list logic $logic_runs failures reset $reset_runs unknown_outputs] {
        set ${kind}_logs {}
        foreach run $runs {
            puts "bist: running [lindex $run 0]"
            if {[catch {simulate $folder $run} log]} { fail $log }
            if {[catch {read_count [read_text $log] $figure} count]} { fail "$log: $count" }
            puts "bist: [lindex $run 0] gives $count [string map {_ " "} $figure]"
            lappend ${kind}_logs $log
        }
    }
    if {[catch {judge $logic_logs $reset_logs} message]} { fail $message }
}
