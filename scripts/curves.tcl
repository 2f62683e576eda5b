#!/usr/bin/env tclsh
# Datasheet curves

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts figures.tcl]
source [file join $root scripts leakage_split.tcl]

set data [file join $root build curves]
set access_corners {tt ss_cold ff_hot}
set supplies {0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1}
set temperatures {0 10 20 30 40 50 60 70}
set samples 50
set sweeps [list \
    access [list signoff/curves.toml column_read --corner [join $access_corners ,] --at vdd=[join $supplies ,] -j 3] \
    leakage [list signoff/curves.toml bitline --corner tt --at temp=[join $temperatures ,] -j 3] \
    butterfly [list signoff/curves.toml butterfly --corner tt] \
    margins [list signoff/pasnwell.toml margins --corner tt --samples $samples -j 3]]

proc fail {message} {
    puts stderr "curves: $message"
    exit 1
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run every sweep into build/curves and record the date, commit and exit code of each
proc sweep {} {
    global root data sweeps
    file mkdir $data
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set changes [expr {[string trim [exec git -C $root status --porcelain --untracked-files=no]] eq "" ? "none" : "uncommitted"}]
    set lines [list "date: [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]" "commit: $commit" "changes: $changes"]
    foreach {name arguments} $sweeps {
        set out [file join $data $name]
        set command "signoff sim [join $arguments] --out build/curves/$name"
        puts "curves: $command"
        set started [clock seconds]
        set code [catch {exec signoff sim {*}$arguments --out $out |& tee [file join $data $name.log] >@ stdout} message]
        if {$code} { puts "curves: $message" }
        puts "curves: $name took [expr {([clock seconds] - $started + 30) / 60}] min"
        lappend lines "$name: $command (exit $code)"
    }
    write_text [file join $data run.txt] "[join $lines \n]\n"
}

if {[info script] eq $argv0} {
    cd $root
    switch -- [lindex $argv 0] {
        sweep { sweep }
        default {
            puts stderr "usage: tclsh scripts/curves.tcl sweep|plot"
            exit 2
        }
    }
}
