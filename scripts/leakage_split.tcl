#!/usr/bin/env tclsh
# Leakage split of the held cells

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts figures.tcl]

set held 63
set pdk [expr {[info exists env(PDK_ROOT)] ? "$env(PDK_ROOT)/sky130A/libs.tech/combined" : ""}]
set parts {channel junction gidl other total}

# Read the corners of the locked limits
proc read_corners {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set corners {}
    set current {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {[dict size $current]} { lappend corners $current }
            set current {}
            set inside [expr {$line eq {[[corner]]}}]
        } elseif {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set current $key $value
        }
    }
    if {[dict size $current]} { lappend corners $current }
    if {![llength $corners]} { error "no corner in $path" }
    return $corners
}

# Take the access device's card from the bitcell
proc access_device {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^xpa\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__pfet_01v8\s.*)$} $text -> card]} {
        error "no access device xpa in $path"
    }
    return $card
}

# Write a deck of one held access device: bitline at 0, wordline off, the cell's 1-node at VDD,
# and the well at VNW, then at VDD. The parts come from the device's own currents.
proc split_deck {corner card} {
    global held pdk parts
    set process [dict get $corner process]
    set lines [list "held access device at [dict get $corner name]"]
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} { lappend lines ".param $name=0" }
    foreach name {corner_factor process_mc_factor mismatch_factor} { lappend lines ".param $name=1" }
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "nom"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "nom"}]
    # Load the kit's models as the sign-off header does
    lappend lines ".include $pdk/continuous/parameters_fet_$process.spice" \
        ".include $pdk/continuous/parameters_res_$res.spice" ".include $pdk/continuous/parameters_cap_$cap.spice"
    foreach file {global fet bjt diodes resistors capacitors} { lappend lines ".include $pdk/continuous/models_$file.spice" }
    lappend lines ".include $pdk/corners/$process.spice" ".include $pdk/corners/$process/specialized_cells.spice"
    set rescap [string map {nom typical} "res_${res}__cap_$cap"]
    lappend lines ".include $pdk/rescap/$rescap.spice" ".include $pdk/rescap/${rescap}__lin.spice"

    # gmin far below a junction's fA so that the junction part is the model's own
    lappend lines ".option gmin=1e-21" ".temp [dict get $corner temp]"
    set vdd [dict get $corner vdd]
    if {![regexp {vnw\s*=\s*([0-9.]+)} [dict get $corner params] -> vnw]} { error "no vnw at [dict get $corner name]" }
    lappend lines "vbl bl 0 0" "vwlb wlb 0 $vdd" "vqb qb 0 $vdd" "vnw nw 0 $vnw"
    lappend lines "xpa bl wlb qb nw $card"

    set device "@m.xpa.msky130_fd_pr__pfet_01v8"
    lappend lines ".control"
    foreach {well level} [list biased $vnw unbiased $vdd] {
        lappend lines "alter vnw dc=$level" "op"
        lappend lines "let ${well}_channel = $held * $device\[id\] * 1e12"
        lappend lines "let ${well}_junction = -$held * $device\[ibd\] * 1e12"
        lappend lines "let ${well}_gidl = $held * $device\[igidl\] * 1e12"
        lappend lines "let ${well}_total = $held * i(vbl) * 1e12"
        lappend lines "let ${well}_other = ${well}_total - ${well}_channel - ${well}_junction - ${well}_gidl"
        foreach part $parts { lappend lines "echo \"${well}_$part = \$&${well}_$part\"" }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Take both rows of a corner from ngspice's output, in pA for all held cells
proc split_rows {text} {
    global parts
    set names {}
    foreach well {biased unbiased} { foreach part $parts { lappend names ${well}_$part } }
    return [parse_figures $text $names]
}

proc run_corner {corner card folder} {
    set name [dict get $corner name]
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel [split_deck $corner $card]
    close $channel
    puts stderr "leakage_split: $name"
    if {[catch {exec ngspice -b $path 2>@1} output]} { error "ngspice failed at $name: $output" }
    if {[regexp -line {^Error.*$} $output message]} { error "ngspice at $name: $message" }
    return [split_rows $output]
}

if {[info script] eq $argv0} {
    if {$pdk eq ""} {
        puts stderr "leakage_split: set PDK_ROOT to the kit"
        exit 1
    }
    set folder [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build leakage_split]}]
    file mkdir $folder

    # Take the ngspice settings of the sign-off runs
    set init [open [file join $folder .spiceinit] w]
    puts $init "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $init
    cd $folder

    set card [access_device [file join $root netlist bitcell.sp]]
    puts "Access device: $card"
    puts "Leakage of $held held cells into a bitline at 0 V, in pA"
    puts [format "%-8s %-9s %12s %12s %12s %12s %12s" corner well {*}$parts]
    foreach corner [read_corners [file join $root signoff pasnwell.limits.toml]] {
        set figures [run_corner $corner $card $folder]
        foreach well {biased unbiased} {
            set row [lmap part $parts {format %.3g [dict get $figures ${well}_$part]}]
            puts [format "%-8s %-9s %12s %12s %12s %12s %12s" [dict get $corner name] $well {*}$row]
        }
    }
}
