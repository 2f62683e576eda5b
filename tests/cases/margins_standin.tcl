#!/usr/bin/env tclsh
# Stand-in simulator for the margins runner

set deck [lindex $argv end]
set channel [open $env(MARGINS_CALLS) a]
puts $channel [list [pwd] $deck]
close $channel

set channel [open $deck]
set text [read $channel]
close $channel

switch -- [lindex [split $text \n] 0] {
    "pasnwell margins drive" {
        # write the recorded inputs where a real run leaves them
        set channel [open drive.txt w]
        puts $channel "time v(pl5) v(ph2) v(wlen) v(wen)"
        puts $channel "0 0.9 0.9 0 0\n5e-08 0.9 0.9 0 0\n5.1e-08 0.9 0.9 0.9 0.9\n7.2e-07 0.9 0.9 0 0"
        close $channel
    }
    "pasnwell margins write" {
        # the butterfly of the curves' known case (lobes of 0.4 and 0.5 V), one point every 2 ns from 110 ns
        set channel [open [file join [file dirname [info script]] curves_butterfly_known.txt]]
        set lines [lrange [split [string trim [read $channel]] \n] 1 end]
        close $channel
        set channel [open butterfly.txt w]
        puts $channel "time v(in) v(outa) v(outb)"
        set index 0
        foreach line $lines {
            puts $channel "[expr {110e-9 + 2e-9 * $index}] $line"
            incr index
        }
        close $channel
        puts "butterfly_from = 1.1e-07\nbutterfly_to = [expr {110e-9 + 2e-9 * ($index - 1)}]"
        puts "side a: margin 274.219 mV, flip 1.5e-09 s, state with bitlines at 0 -0.9 V"
        puts "side b: margin 281.25 mV, flip 1.6e-09 s, state with bitlines at 0 0.9 V"
        puts "write_margin_mv = 274.219\nwrite_time_ns = 1.6\nself_writes = 0"
    }
    "pasnwell margins fighting row" {
        puts "unflipped = 0\nlift_mv = 100.617"
    }
    default {
        puts "Error: unknown deck"
        exit 1
    }
}
