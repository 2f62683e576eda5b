#!/usr/bin/env tclsh
# Self-test controller through the stock flow

package require json

set root [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root build flow]
set logs [file join logs sky130hd pasnwell_bist base]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# Read one metrics file of the flow into a dictionary
proc read_metrics {path} {
    if {![file readable $path]} { error "no metrics file $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} metrics]} { error "$path is not JSON: $metrics" }
    return $metrics
}

# Take one number from the metrics, refusing anything that is not a plain JSON number
proc metric {metrics key path {pattern {^-?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][+-]?[0-9]+)?$}}} {
    if {![dict exists $metrics $key]} { error "$path has no $key" }
    set value [dict get $metrics $key]
    if {![regexp $pattern $value]} { error "$path gives $key as \"$value\"" }
    return $value
}

# Clock period of the flow's constraints, from their 'set period' line
proc clock_period {path} {
    if {![file readable $path]} { error "no constraints file $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^set period ([0-9]+(?:\.[0-9]+)?)$} $text -> period] || $period <= 0} {
        error "$path sets no clock period"
    }
    return $period
}

# Collect the judged figures and the routed design's size from a finished run's log folder.
# A slack larger than the clock period means that no path was timed (the flow reports 1e+30 then,
# for example after a clock port is misnamed), so it is refused.
proc flow_figures {folder period} {
    set report [file join $folder 6_report.json]
    set route [file join $folder 5_2_route.json]
    set final [read_metrics $report]
    set routed [read_metrics $route]

    # Slack from the final report (6_report.json), which times the routed design with its extracted
    # parasitics at both corners together, so each worst slack is already the worse of slow and fast.
    set setup [metric $final finish__timing__setup__ws $report]
    set hold [metric $final finish__timing__hold__ws $report]
    foreach {name slack} [list setup $setup hold $hold] {
        if {$slack > $period} { error "$report gives a $name slack of $slack ns, more than the $period ns period, so no path was timed" }
    }

    # Violations from the detailed router's own metrics (5_2_route.json), after its last iteration
    set violations [metric $routed detailedroute__route__drc_errors $route {^[0-9]+$}]

    # Size of the routed design from the final report, with the tap cells and without the fill
    set area [metric $final finish__design__die__area $report]
    set cells [metric $final finish__design__instance__count $report {^[0-9]+$}]

    return [dict create setup $setup hold $hold worst [expr {min($setup, $hold)}] \
        violations $violations area $area cells $cells]
}

proc print_figures {figures} {
    dict with figures {
        puts [format "setup_slack_ns = %.4f" $setup]
        puts [format "hold_slack_ns = %.4f" $hold]
        puts [format "worst_slack_ns = %.4f" $worst]
        puts "route_violations = $violations"
        puts [format "die_area_um2 = %.1f" $area]
        puts "cell_count = $cells"
    }
}

# Run the flow once from an empty run folder, and return its wall and CPU seconds
proc run_flow {folder} {
    global root env
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)]} { error "$name is not set" }
    }
    set config [file join $root flow config.mk]

    # Clear the previous run so that no old metrics can stand in for a failed step
    file delete -force $folder
    file mkdir $folder
    set log [file join $folder flow.log]

    puts "flow: running the stock flow in [file join build flow], log in [file join build flow flow.log]"
    set start [clock milliseconds]
    set script {cd "$1" && make -f "$2/Makefile" DESIGN_CONFIG="$3" > "$4" 2>&1; status=$?; times; exit $status}
    set code [catch {exec sh -c $script sh $folder $env(FLOW_HOME) $config $log} output]
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$code} {
        set channel [open $log]
        set text [read $channel]
        close $channel
        error "the flow failed after [format %.0f $wall] s:\n[string range $text end-3000 end]"
    }

    # The second line of times holds the user and system time of the flow's processes
    set children [lindex [split [string trim $output] \n] end]
    if {![regexp {^(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s$} $children -> user_minutes user_seconds system_minutes system_seconds]} {
        error "no CPU time in \"$output\""
    }
    set cpu [expr {60 * ($user_minutes + $system_minutes) + $user_seconds + $system_seconds}]
    return [list $wall $cpu]
}

if {[info script] eq $argv0} {
    # Read a finished run's log folder when one is given, otherwise run the flow
    if {[llength $argv] > 1} { fail "usage: flow.tcl ?LOG_FOLDER?" }
    if {[llength $argv] == 1} {
        set metrics_folder [lindex $argv 0]
    } else {
        if {[catch {run_flow $folder} times]} { fail $times }
        lassign $times wall cpu
        puts [format "flow: done in %.0f s of wall time and %.0f s of CPU time" $wall $cpu]
        set metrics_folder [file join $folder $logs]
    }

    if {[catch {clock_period [file join $root flow constraint.sdc]} period]} { fail $period }
    if {[catch {flow_figures $metrics_folder $period} figures]} { fail $figures }
    print_figures $figures
}
