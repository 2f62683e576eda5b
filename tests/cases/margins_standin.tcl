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
        puts "side a: margin 272.461 mV, flip 1.5e-09 s, state with bitlines at 0 -0.9 V"
        puts "side b: margin 279.492 mV, flip 1.6e-09 s, state with bitlines at 0 0.9 V"
        puts "read_snm_mv = 144.216\nwrite_margin_mv = 272.461\nwrite_time_ns = 1.6\nself_writes = 0"
    }
    default {
        puts "Error: unknown deck"
        exit 1
    }
}
