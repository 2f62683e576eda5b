#!/usr/bin/env tclsh
# Timed model against the extracted column

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts figures.tcl]

# Blocks that signoff's netlist holds, so a deck's own include of them is dropped
# Standby scaling of the standby bench, kept apart from this script's own procedures
namespace eval standby { source [file join $::root scripts standby_scale.tcl] }

set library {array_tile row_end bitcell bitline_driver sense_shifter predecoder row_driver level_shifter well_switch write_assist control}

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Set '.param name=value' lines of a bench, each of which must be there
proc set_params {bench params} {
    dict for {name value} $params {
        if {![regsub -line "^\\.param (.*\\m)$name=\\S+" $bench ".param \\1$name=$value" bench]} {
            error "the bench sets no parameter $name"
        }
    }
    return $bench
}

# Deck of a bench from signoff's header and netlist, with the library's blocks taken from the netlist.
# Each pair of a source and a time (ns) in timed gives the deck forced time points from that source's first fall
# after the time.
proc model_deck {name {params {}} {timed {}}} {
    global root env library
    set bench [set_params [slurp [file join $root benches $name.sp]] $params]
    foreach block $library { regsub -all -line "^\\.include \\.\\./netlist/$block\\.sp$" $bench "" bench }
    if {[llength $timed]} {
        set starts {}
        foreach {source after} $timed {
            set falls [lmap fall [source_falls $bench $source] {expr {$fall >= $after ? $fall : [continue]}}]
            if {![llength $falls]} { error "$name: $source does not fall after $after ns" }
            lappend starts [lindex $falls 0]
        }
        if {![regsub {\n\.control\n} $bench "\n[time_points $starts]\n.control\n" bench]} { error "$name has no control section" }
    }
    return [command_deck "* $name for the timed model" [slurp $env(SIGNOFF_HEADER)] $bench]
}

# Times in ns at which a PWL source of a bench steps from a level down to 0
proc source_falls {bench source} {
    if {![regexp -line -nocase "^$source \\S+ \\S+ pwl\\((.*(?:\n\\+.*)*)" $bench -> points]} {
        error "the bench has no PWL source $source"
    }
    set points [string map {"\n+" " " ")" " "} $points]
    set falls {}
    set previous ""
    foreach {time level} $points {
        if {![regexp {^([0-9.]+)n?$} $time -> value]} { error "$source: cannot read the time '$time'" }
        if {$previous ne "" && $previous ne "0" && $level eq "0"} { lappend falls $value }
        set previous $level
    }
    return $falls
}

# Source of forced time points from each start (ns): 0.1 ns apart at first, widening by 2% of the time since the
# start, over 60 ns. The column read's 2 ns steps read the access of about 3 ns at ff_hot 18% short. Points about
# 2 ns apart over the access are no better: spaced 5% of the time, they moved the column read at fs_cold from
# 17.93 to 18.73 ns, against 17.78 ns with points 0.02 ns apart. Each point cuts the simulator's step, so points
# beyond 60 ns would only slow the slow corners' reads, which need none.
proc time_points {starts} {
    set times {}
    foreach start $starts {
        for {set elapsed 0.0} {$elapsed <= 60.0} {set elapsed [expr {$elapsed + 0.1 + 0.02 * $elapsed}]} {
            lappend times [expr {$start + $elapsed}]
        }
    }
    set points [list 0 0]
    foreach time [lsort -real -unique $times] { lappend points [format %.4fn $time] 0 }
    set lines [list "* forced time points from each access, on a node of their own" "vpoints points 0 pwl([lrange $points 0 19]"]
    for {set i 20} {$i < [llength $points]} {incr i 20} { lappend lines "+ [lrange $points $i [expr {$i + 19}]]" }
    lset lines end "[lindex $lines end])"
    lappend lines "rpoints points 0 1k"
    return [join $lines \n]
}

# Standby bench at the corner's gmin only, since the standby bench itself checks the run a decade lower
proc standby_deck {} {
    set deck [model_deck standby]
    if {![regsub {\n\* repeat a decade lower in gmin\n.*?\n\.endc} $deck "\n.endc" deck]} {
        error "the standby bench has no second run to leave out"
    }
    return $deck
}

# Judge one ngspice output: a stop, an error or a measure that found nothing fails the bench
proc judge {name output} {
    if {[set line [ngspice_stop $output]] ne ""} {
        error "$name: ngspice stopped: $line"
    }
    if {[regexp -line {^(?:Error|ERROR)\M.*$} $output line]} { error "$name: $line" }
}

# Run decks one after another, one ngspice thread each, and return each one's output by name.
# They are not run side by side, because signoff already runs every corner's command at once, and in CI
# the extra column decks of five corners beside the Vmin search ran the machine out of memory.
proc run_decks {decks} {
    global env
    set script ""
    dict for {name text} $decks {
        set path [file join $env(SIGNOFF_DIR) $name]
        set channel [open $path.sp w]
        puts $channel $text
        close $channel
        append script "ngspice -b '$path.sp' > '$path.log' 2>&1; echo \$? > '$path.rc'\n"
    }
    puts "model: running [join [dict keys $decks] {, }]"
    exec sh -c $script
    set outputs {}
    foreach name [dict keys $decks] {
        set path [file join $env(SIGNOFF_DIR) $name]
        set code [string trim [slurp $path.rc]]
        set output [slurp $path.log]
        if {$code ne "0"} { error "$name: ngspice exited with $code:\n[string range $output end-1500 end]" }
        judge $name $output
        dict set outputs $name $output
    }
    return $outputs
}

# Slower of the two reads of the sense bench, kept whole: its sense and its shift delay
proc slower_read {figures} {
    set one [expr {[dict get $figures sense1_ns] + [dict get $figures shift1_ns]}]
    set zero [expr {[dict get $figures sense0_ns] + [dict get $figures shift0_ns]}]
    set side [expr {$one >= $zero ? 1 : 0}]
    return [dict create t_sense_ns [dict get $figures sense${side}_ns] t_shift_ns [dict get $figures shift${side}_ns]]
}

# Later of the two cells of the write cycle
proc later_write {figures} {
    return [dict create t_wordline_ns [dict get $figures t_wordline_ns] write_errors [dict get $figures write_errors] \
        t_write_ns [expr {max([dict get $figures write0_ns], [dict get $figures write1_ns])}]]
}

# Block figures in the model's units, checked for sign and size
proc block_figures {figures} {
    foreach name {v_trip_mv t_wordline_ns t_write_ns c_bl_ff i_read_ua t_sense_ns t_shift_ns leak_na_per_bit} {
        if {[dict get $figures $name] <= 0} { error "$name is [dict get $figures $name], not positive" }
    }
    if {[dict get $figures write_errors] != 0} { error "the write cycle left [dict get $figures write_errors] wrong bits on Q" }
    if {[dict get $figures i_leak_na] / 1000.0 >= [dict get $figures i_read_ua]} { error "the held rows' leakage exceeds the read current" }
    return $figures
}

# Held rows' current against the read, in A. Where the well junctions drive the read bitline up (tt and
# colder), that current helps the read, and it is taken as no leakage.
proc held_leakage {i_leak_na} {
    return [expr {max(0.0, $i_leak_na * 1e-9)}]
}

# Parameters of the model, in its units (ns, F, V, A)
proc model_params {figures} {
    return [list \
        T_WORDLINE [dict get $figures t_wordline_ns] \
        C_BL [expr {[dict get $figures c_bl_ff] * 1e-15}] \
        V_TRIP [expr {[dict get $figures v_trip_mv] * 1e-3}] \
        I_READ [expr {[dict get $figures i_read_ua] * 1e-6}] \
        I_LEAK [held_leakage [dict get $figures i_leak_na]] \
        T_SENSE [dict get $figures t_sense_ns] \
        T_SHIFT [dict get $figures t_shift_ns] \
        T_WRITE [dict get $figures t_write_ns] \
        I_STANDBY [expr {[dict get $figures leak_na_per_bit] * 1e-9}]]
}

# Run the critical read on the model in Icarus
proc run_model {params} {
    global root env
    set overrides [lmap {name value} $params {string cat -Pmodel_read.$name= [format %.6g $value]}]
    set binary [file join $env(SIGNOFF_DIR) model_read.vvp]
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale {*}$overrides -o $binary \
            [file join $root benches model_read.sv] [file join $root model pasnwell.sv] 2>@1} output]} {
        error "iverilog: $output"
    }
    if {[catch {exec vvp -n $binary 2>@1} output]} { error "vvp: $output" }
    puts $output
    return [parse_figures $output {model_clock_to_q_ns model_access_ns model_bitline_ns}]
}

# Error of the model's access time against the same interval of the column read
proc access_error_pct {model reference} {
    if {$reference <= 0 || $model <= 0} { error "access times must be positive, got $model ns and $reference ns" }
    return [expr {100.0 * abs($model - $reference) / $reference}]
}

if {[info script] eq $argv0} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
        if {![info exists env($name)]} { fail "$name is not set; run under signoff" }
    }
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "?"}]

    # Trip of the sense stage first, since the bitline figures are taken at it
    if {[catch {
        set outputs [run_decks [dict create model_trip [model_deck model_trip]]]
        set trip [parse_figures [dict get $outputs model_trip] {v_trip_mv}]
        set vtrip [format %.5g [expr {[dict get $trip v_trip_mv] / 1000.0}]]
        puts "model: sense trip [dict get $trip v_trip_mv] mV"

        # Write cycle, bitline, standby and the column read itself, side by side
        set outputs [run_decks [dict create \
            model_write [model_deck model_write] \
            model_bitline [model_deck model_bitline [list vtrip $vtrip]] \
            standby [standby_deck] \
            column_read [model_deck model_column_read {} {vclk 2400}]]]
        set write [later_write [parse_figures [dict get $outputs model_write] {t_wordline_ns write0_ns write1_ns write_errors}]]
        set bitline [parse_figures [dict get $outputs model_bitline] {c_bl_ff i_read_ua i_leak_na i_settled_ua t_swing_ns}]
        set reference [parse_figures [dict get $outputs column_read] {read_errors t_access_ns t_wordline_ns}]
        if {[dict get $reference read_errors] != 0} { error "the column read gave [dict get $reference read_errors] read errors" }

        # Standby current a bit, scaled to the macro as the standby bench does
        set groups [parse_figures [dict get $outputs standby] [dict keys $standby::counts]]
        set standby [dict create leak_na_per_bit [standby::per_bit $groups $standby::counts $standby::bits]]

        # Sense and shift delays on the column's capacitance, charged by a cell against the held rows' leakage
        set leak [held_leakage [dict get $bitline i_leak_na]]
        set sense_params [list cbl [format %.5g [expr {[dict get $bitline c_bl_ff] * 1e-15}]] ileak [format %.5g $leak] vtrip $vtrip]
        set outputs [run_decks [dict create model_sense [model_deck model_sense $sense_params {vwlone 1000 vwlzero 2000}]]]
        set sense [slower_read [parse_figures [dict get $outputs model_sense] {sense1_ns shift1_ns sense0_ns shift0_ns}]]

        set figures [block_figures [dict merge $trip $write $bitline $sense $standby]]
        set model [run_model [model_params $figures]]
    } message]} {
        fail $message
    }

    # Compare from the wordline's 50% point, and report the interval from CLK falling too
    set reference_clock [expr {[dict get $reference t_wordline_ns] + [dict get $reference t_access_ns]}]
    if {[catch {
        set error_pct [access_error_pct [dict get $model model_access_ns] [dict get $reference t_access_ns]]
        set error_clock_pct [access_error_pct [dict get $model model_clock_to_q_ns] $reference_clock]
    } message]} {
        fail $message
    }
    puts "model: at $corner the model gives [dict get $model model_access_ns] ns from the wordline, the column read [dict get $reference t_access_ns] ns"
    foreach name {v_trip_mv t_wordline_ns c_bl_ff i_read_ua i_leak_na i_settled_ua t_swing_ns t_sense_ns t_shift_ns t_write_ns leak_na_per_bit} {
        puts "$name = [dict get $figures $name]"
    }
    foreach name {model_clock_to_q_ns model_access_ns model_bitline_ns} { puts "$name = [dict get $model $name]" }
    puts "reference_clock_to_q_ns = $reference_clock"
    puts "reference_access_ns = [dict get $reference t_access_ns]"
    puts [format "access_error_clock_pct = %.4f" $error_clock_pct]
    puts [format "access_error_pct = %.4f" $error_pct]
}
