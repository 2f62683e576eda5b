#!/usr/bin/env tclsh
# Summary table of slice runs

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts figures.tcl]

set columns {read_errors read_bits write_errors t_access_ns e_read_pj wrong_bitline_mv}

# One row a run folder: the corner and VDD from its name, the figures from its log
proc summary_rows {folders} {
    global columns
    set rows {}
    foreach folder $folders {
        if {![regexp {^(.+)_vdd_([0-9.]+)$} [file tail $folder] -> corner vdd]} {
            error "run folder [file tail $folder] names no corner and VDD"
        }
        set log [file join $folder run.log]
        if {![file exists $log]} { error "no run.log in $folder" }
        set channel [open $log]
        set text [read $channel]
        close $channel
        lappend rows [list $corner $vdd {*}[dict values [parse_figures $text $columns]]]
    }
    if {![llength $rows]} { error "no slice run was found" }
    return [lsort -index 1 -real [lsort -index 0 $rows]]
}

proc summary_table {rows} {
    set lines [list "| Corner | VDD (V) | Read errors | Bits read | Write errors | Access (ns) | Read energy (pJ) | Wrong bitline (mV) |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lassign $row corner vdd errors bits writes access energy wrong
        lappend lines [format "| %s | %s | %d | %d | %d | %.1f | %.2f | %.1f |" $corner $vdd $errors $bits $writes $access $energy $wrong]
    }
    return [join $lines \n]
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/summary.tcl FOLDER_OF_SLICE_RUNS"
        exit 2
    }
    if {[catch {summary_table [summary_rows [glob -nocomplain -type d [file join [lindex $argv 0] *_vdd_*]]]} table]} {
        puts stderr "summary: $table"
        exit 1
    }
    puts $table
}
