#!/usr/bin/env tclsh
# Supply and clock sequence benches of pasnwell

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spice.tcl]
source [file join $root scripts measures.tcl]

# Read a netlist as cards, with continuation lines joined and comments dropped
proc read_cards {path} {
    set channel [open $path]
    set cards {}
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+"} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    close $channel
    return $cards
}

# Collect every subcircuit of the project as name -> {ports cards}
proc read_subckts {files} {
    set ports [dict create]
    set bodies [dict create]
    foreach path $files {
        set name {}
        foreach card [read_cards $path] {
            set words [string tolower $card]
            if {[lindex $words 0] eq ".subckt"} {
                set name [lindex $words 1]
                dict set ports $name [lrange $words 2 end]
                dict set bodies $name {}
            } elseif {[lindex $words 0] eq ".ends"} {
                set name {}
            } elseif {$name ne {} && [string index $words 0] eq "x"} {
                dict lappend bodies $name $words
            }
        }
    }
    return [dict map {name list} $ports { list $list [dict get $bodies $name] }]
}

# Walk the hierarchy and record every junction as {anode cathode}, with the probes of the MOS junction
# currents that make it up. Every NMOS body of the macro is on VSS, which the bench ties to node 0, so each
# n+ node and each n-well is judged against node 0 as the substrate. Kit cells sit on the bench's own rail.
# Below the array tile the names are those of its flat extracted netlist, with the path joined by underscores,
# and its devices, renamed by the extraction, have no probes.
proc walk {subckts cards prefix map {flat 0}} {
    global pairs
    foreach words $cards {
        set words [lsearch -all -inline -not -glob $words *=*]
        set model [lindex $words end]
        set nodes {}
        foreach node [lrange $words 1 end-1] {
            if {[dict exists $map $node]} {
                lappend nodes [dict get $map $node]
            } elseif {$node eq "0"} {
                lappend nodes 0
            } else {
                lappend nodes $prefix$node
            }
        }
        set device "@m.$prefix[lindex $words 0].m$model"
        switch -glob -- $model {
            sky130_fd_pr__pfet_01v8 {
                lassign $nodes drain gate source body
                foreach pair [list [list $drain $body] [list $source $body]] current {ibd ibs} {
                    if {[lindex $pair 0] ne $body} { dict lappend pairs $pair [expr {$flat ? "" : "$device\[$current\]"}] }
                }
                dict lappend pairs [list 0 $body] ""
            }
            sky130_fd_pr__nfet_01v8 {
                lassign $nodes drain gate source body
                if {$body ne "0"} { error "[lindex $words 0] under $prefix has its body on $body, not the substrate" }
                foreach node [list $drain $source] current {ibd ibs} {
                    if {$node ne "0"} { dict lappend pairs [list 0 $node] [expr {$flat ? "" : "$device\[$current\]"}] }
                }
            }
            sky130_fd_sc_hd__* {}
            default {
                if {![dict exists $subckts $model]} { error "no subcircuit $model" }
                lassign [dict get $subckts $model] ports inner
                set below [dict create]
                foreach port $ports node $nodes { dict set below $port $node }
                set joint [expr {$flat ? "_" : "."}]
                walk $subckts $inner $prefix[lindex $words 0]$joint $below [expr {$flat || $model in {array_tile row_end}}]
            }
        }
    }
}

proc junctions {subckts lines} {
    global pairs
    set pairs [dict create]
    set cards {}
    foreach card [split [join $lines \n] \n] {
        if {[string index $card 0] eq "x"} { lappend cards [string tolower $card] }
    }
    walk $subckts $cards {} [dict create]
    return $pairs
}

proc voltage {node} { expr {$node eq "0" ? "0" : "v($node)"} }

# Control, decoder, column pair and its periphery, wired as in the column read.
# The VNW nodes of the level shifters and of the column are arguments, so that a bench can
# measure each one's current.
proc column_pair {{column_vnw vnw_rail} {shifter_vnw {}} {shared_copies 1}} {
    global selected unselected neighbour shared own
    set lines {}
    lappend lines "" "* control and decoder; the held rows share the driver of row $shared"
    lappend lines "xctl CLK [bus A 5] [bus D 15] WE [bus AL 5] [bus DL 15] PDEN WLEN WEN vdd_rail vccd_rail 0 control"
    lappend lines "xlow AL2 AL1 AL0 [bus PL 7] vdd_rail 0 predecoder" "xhigh AL5 AL4 AL3 [bus PH 7] vdd_rail 0 predecoder"
    set vnw [expr {$shifter_vnw eq {} ? "vnw_rail" : "$shifter_vnw%s"}]
    lappend lines {*}[row_drivers $own $vnw]
    if {$shared_copies > 1} {
        lappend lines "* $shared_copies copies of the shared row's driver and level shifter in parallel, each carrying the wordlines and"
        lappend lines "* well switches of about 8 held rows, where a driver of the macro carries those of its own row"
    }
    for {set copy 1} {$copy <= $shared_copies} {incr copy} {
        foreach line [row_drivers $shared $vnw] { lappend lines [regsub {^(x\S+)} $line [expr {$shared_copies > 1 ? "\\1_$copy" : "\\1"}]] }
    }
    lappend lines "* estimated loads of the 60 row drivers not simulated, and wire"
    lappend lines "cpden PDEN 0 15f" "cwlen WLEN 0 100f" "cwen WEN 0 125f"
    for {set j 7} {$j >= 0} {incr j -1} { lappend lines "cpl$j PL$j 0 20f" "cph$j PH$j 0 20f" }

    lappend lines "" "* column pair"
    set column {}
    foreach prefix {WLB WSEL WSELB SEL SELB} {
        for {set r 63} {$r >= 0} {incr r -1} { lappend column [expr {$r in $own ? "$prefix$r" : "${prefix}H"}] }
    }
    lappend lines "xcol BL0 BLB0 BL1 BLB1 $column [bus NW 63] [bus VSSR 63] vdd_rail $column_vnw 0 column"
    lappend lines {*}[row_loads $own {}]

    lappend lines "" "* periphery, each Q loaded by a kit inverter"
    foreach c {0 1} {
        lappend lines "xbd$c BL$c BLB$c PDEN WEN DL$c vdd_rail 0 bitline_driver"
        lappend lines "xss$c BL$c BLB$c Q$c vdd_rail vccd_rail 0 sense_shifter"
        lappend lines "xld$c Q$c 0 0 VTB VTB QN$c sky130_fd_sc_hd__inv_1"
    }
    return $lines
}

proc header {title} {
    set lines [list $title "* Generated by scripts/gen_sequences.tcl; edit the script, not this file." \
        "* KLU solves this large sparse circuit in about half the time of the default solver, with the same result" ".option klu"]
    foreach block {array_tile row_end column} { lappend lines ".include ../netlist/$block.sp" }
    return $lines
}

proc echo_figures {figures} { lmap figure $figures { string cat "echo \"$figure = \$&$figure\"" } }

# Drive each pin of the macro from its own kit buffer on the bench's VCCD rail
proc pin_buffers {levels} {
    set lines {}
    foreach {pin level} $levels {
        lappend lines "xb[string tolower $pin] $level 0 0 VTB VTB $pin sky130_fd_sc_hd__buf_2"
    }
    return $lines
}

set subckts [read_subckts [glob [file join $root netlist *.sp]]]


# Power-up bench
# Each rail ramps from 0 to its level in 1 us. The sequence parameter order is 0 for the datasheet's
# order (VNW and VCCD first, then VDD) and 1 for the reverse. The bench's buffers follow VCCD.
set first 100
set second 1600
set ramp 1000
set stop 4000
set lines [header "pasnwell power-up"]
lappend lines "" ".param sequence={order}"
lappend lines ".param t_vdd={${first}n + [expr {$second - $first}]n * (1 - sequence)}"
lappend lines ".param t_vnw={${first}n + [expr {$second - $first}]n * sequence}"

lappend lines "" "* ramp the supplies from zero in the order of the parameter"
lappend lines "vvdd vdd_rail 0 pwl(0 0 {t_vdd} 0 {t_vdd + ${ramp}n} {vdd})"
lappend lines "vvnw vnw_rail 0 pwl(0 0 {t_vnw} 0 {t_vnw + ${ramp}n} {vnw})"
lappend lines "vvccd vccd_rail 0 pwl(0 0 {t_vnw} 0 {t_vnw + ${ramp}n} {vccd})"
lappend lines "vtb VTB 0 pwl(0 0 {t_vnw} 0 {t_vnw + ${ramp}n} {vccd})"

lappend lines "" "* sense the VNW current of the column and of each level shifter"
lappend lines "vnwcol vnw_rail VNWCOL 0"
foreach suffix [list {*}$own H] { lappend lines "vnwls$suffix vnw_rail VNWLS$suffix 0" }

lappend lines "" "* CLK parked high, address $selected, data and WE low"
set levels [list CLK VTB]
for {set a 5} {$a >= 0} {incr a -1} { lappend levels A$a [expr {[bit $selected $a] ? "VTB" : "0"}] }
foreach pin [list {*}[bus D 15] WE] { lappend levels $pin 0 }
lappend lines {*}[pin_buffers $levels]
set copies 8
lappend lines {*}[column_pair VNWCOL VNWLS $copies]

# Junctions grouped by their cathode, with the substrate's junctions apart; each group is one loop
set pairs [junctions $subckts $lines]
set groups [dict create]
set probes {}
dict for {pair currents} $pairs {
    lassign $pair anode cathode
    if {$anode eq "0"} { dict lappend groups substrate [voltage $cathode] } else { dict lappend groups [voltage $cathode] [voltage $anode] }
    foreach probe $currents { if {$probe ne ""} { lappend probes $probe } }
}
set nodes [dict create]
dict for {pair currents} $pairs { foreach node $pair { if {$node ne "0"} { dict set nodes $node 1 } } }
foreach r [bus NW 63] { dict set nodes [string tolower $r] 1 }
set nodes [dict keys $nodes]

lappend lines "" ".control"
for {set i 0} {$i < [llength $nodes]} {incr i 20} {
    lappend lines "save [join [lmap node [lrange $nodes $i [expr {$i + 19}]] { voltage $node }]]"
}
for {set i 0} {$i < [llength $probes]} {incr i 8} {
    lappend lines "save [join [lrange $probes $i [expr {$i + 7}]]]"
}
lappend lines "save v(vdd_rail) v(vnw_rail) v(vccd_rail) i(vnwcol) [join [lmap suffix [list {*}$own H] { string cat "i(vnwls$suffix)" }]]"
# A 5 ns step limit keeps a latch that flips on the ramp from overshooting its rail by a
# truncation error, which a 20 ns limit did.
lappend lines "tran 1n ${stop}n 0 5n"

lappend lines "" "* scale the VNW current to the macro: 8 switches a row, 64 shifters, $copies of them on the shared row"
set vnw "8 * i(vnwcol)"
foreach r $own { append vnw " + i(vnwls$r)" }
append vnw " + [expr {64 - [llength $own]}] / $copies * i(vnwlsH)"
lappend lines "let i_vnw = $vnw"
lappend lines "let i_vnw_peak_ua = vecmax(abs(i_vnw)) * 1e6"
lappend lines "let i_vnw_in_ua = vecmax(i_vnw) * 1e6" "let i_vnw_out_ua = -vecmin(i_vnw) * 1e6"

# scripts/powerup_junctions.tcl picks the worst junction from these lines and sums its devices' currents
lappend lines "" "* largest forward bias of each of [dict size $pairs] junctions, anode first"
dict for {cathode anodes} $groups {
    if {$cathode eq "substrate"} {
        lappend lines "foreach cathode [join $anodes]" "  let bias = vecmax(-\$cathode)" "  echo \"junction 0 \$cathode \$&bias\"" "end"
    } else {
        lappend lines "foreach anode [join $anodes]" "  let bias = vecmax(\$anode - $cathode)" "  echo \"junction \$anode $cathode \$&bias\"" "end"
    }
}
lappend lines "" "* peak and charge of the junction current of every device outside the extracted tiles and row ends"
lappend lines "foreach probe [join $probes]" "  let peak = vecmax(abs(\$probe))" "  let charge = integ(abs(\$probe))" \
    "  let total = charge\[length(charge) - 1\]" "  echo \"current \$probe \$&peak \$&total\"" "end"

lappend lines "" "* count the unselected wells more than 10 mV from VNW at the end"
lappend lines "let last = length(time) - 1"
lappend lines "let wells_off = 0"
for {set r 0} {$r < 64} {incr r} {
    if {$r == $selected} { continue }
    lappend lines "if abs(v(vnw_rail)\[last\] - v(nw$r)\[last\]) gt 0.01" "  let wells_off = wells_off + 1" "end"
}
lappend lines "let selected_well_mv = abs(v(vdd_rail)\[last\] - v(nw$selected)\[last\]) * 1000"
lappend lines {*}[echo_figures {i_vnw_peak_ua i_vnw_in_ua i_vnw_out_ua wells_off selected_well_mv}]
lappend lines {*}[control_end]
write_file $root/benches/powerup.sp $lines

# Junctions of the power-up bench with the probes of their currents, for scripts/powerup_junctions.tcl
set table [list "# Junctions of benches/powerup.sp: anode, cathode, the probes of their currents, unprobed for a device without one" \
    "# Generated by scripts/gen_sequences.tcl; edit the script, not this file."]
dict for {pair currents} $pairs {
    set listed [lsearch -all -inline -not -exact $currents ""]
    if {[llength $listed] < [llength $currents]} { lappend listed unprobed }
    lappend table [join [list [voltage [lindex $pair 0]] [voltage [lindex $pair 1]] {*}$listed]]
}
# written whole, since the continuation lines of write_file are for SPICE cards
set channel [open $root/benches/powerup_junctions.txt w]
puts $channel [join $table \n]
close $channel
puts "wrote powerup_junctions.txt"


# Parked-clock bench: a write and a read of the selected row, then CLK stops low in a second read.
# The held rows store the inverse of the read word in both columns, which leaks hardest into the
# floating wrong bitline.
set park [expr {2 * $period + $period / 2}]
set run 22000
set stop [expr {$park + $run}]
set lines [header "pasnwell parked clock"]
lappend lines "" "* supplies, named apart from the parameters"
lappend lines "vvdd vdd_rail 0 {vdd}" "vvnw vnw_rail 0 {vnw}" "vvccd vccd_rail 0 {vccd}" "vtb VTB 0 {vccd}"

lappend lines "" "* CLK through a write and a read, then low from ${park} ns on"
set clock [list 0 {{vccd}}]
foreach cycle {0 1} {
    set fall [expr {$cycle * $period + $period / 2}]
    set rise [expr {($cycle + 1) * $period}]
    lappend clock ${fall}n {{vccd}} [expr {$fall + 1}]n 0 ${rise}n 0 [expr {$rise + 1}]n {{vccd}}
}
lappend clock ${park}n {{vccd}} [expr {$park + 1}]n 0
lappend lines "vclk CLKS 0 pwl([join $clock { }])" "xbclk CLKS 0 0 VTB VTB CLK sky130_fd_sc_hd__buf_2"

lappend lines "* address $selected and the word [format 0x%04x $checker] throughout, WE high in the first cycle only"
for {set a 5} {$a >= 0} {incr a -1} {
    lappend lines "va$a AS$a 0 [expr {[bit $selected $a] ? "{vccd}" : "0"}]" "xba$a AS$a 0 0 VTB VTB A$a sky130_fd_sc_hd__buf_2"
}
for {set d 15} {$d >= 0} {incr d -1} {
    lappend lines "vd$d DS$d 0 [expr {[bit $checker $d] ? "{vccd}" : "0"}]" "xbd$d DS$d 0 0 VTB VTB D$d sky130_fd_sc_hd__buf_2"
}
lappend lines "vwe WES 0 pwl(0 {vccd} [expr {$period + 2}]n {vccd} [expr {$period + 3}]n 0)" "xbwe WES 0 0 VTB VTB WE sky130_fd_sc_hd__buf_2"
lappend lines {*}[column_pair]

lappend lines "" "* stored data: every row holds the inverse of the word, so the write flips the selected row"
lappend lines "* The tile is simulated as its flat extracted netlist, whose nets carry the path with underscores."
for {set r 0} {$r < 64} {incr r} {
    foreach c {0 1} {
        set value [expr {![bit $checker $c]}]
        set name "xcol.xt[expr {$r >> 3}].xc[expr {$r & 7}]_${c}_"
        lappend lines ".ic v(${name}q)=[expr {$value ? "{vdd}" : "0"}] v(${name}qb)=[expr {$value ? "0" : "{vdd}"}]"
    }
}

lappend lines "" ".control"
lappend lines "save v(CLK) v(Q0) v(Q1) v(BL0) v(BLB0) v(BL1) v(BLB1) v(vccd_rail)"
lappend lines "tran 10n ${stop}n 0 50n"
lappend lines "let half_vccd = v(vccd_rail)\[0\] / 2"

lappend lines "" "* check Q after the write, after the read and at the park"
lappend lines "let read_errors = 0"
foreach at [list [expr {$period - 10}] [expr {2 * $period - 10}] $park] {
    foreach c {0 1} {
        set name q${c}_$at
        lappend lines {*}[measure $name "find v(Q$c) at=${at}n"]
        lappend lines "if $name [expr {[bit $checker $c] ? "lt" : "gt"}] half_vccd" "  let read_errors = read_errors + 1" "end"
    }
}

lappend lines "" "* time the first wrong Q after the park, capped at the end of the run"
set wrong [join [lmap c {0 1} { string cat "(v(Q$c) " [expr {[bit $checker $c] ? "lt" : "gt"}] " half_vccd)" }] " + "]
lappend lines "let wrong = ($wrong) * (time ge ${park}n)"
lappend lines "let t_wrong = vecmin(time + 1 * (wrong eq 0))"
lappend lines "if t_wrong gt ${stop}n" "  let t_wrong = ${stop}n" "end"
lappend lines "let t_hold_us = (t_wrong - ${park}n) * 1e6"

lappend lines "" "* find the highest wrong bitline while parked"
set bitlines [lmap c {0 1} { expr {[bit $checker $c] ? "BLB$c" : "BL$c"} }]
lappend lines "let parked = time ge ${park}n"
lappend lines "let wrong_bitline_mv = 1000 * vecmax(v([lindex $bitlines 0]) * parked)"
lappend lines "if vecmax(v([lindex $bitlines 1]) * parked) * 1000 gt wrong_bitline_mv" "  let wrong_bitline_mv = 1000 * vecmax(v([lindex $bitlines 1]) * parked)" "end"
lappend lines {*}[echo_figures {read_errors t_hold_us wrong_bitline_mv}]
lappend lines {*}[control_end]
write_file $root/benches/parked_clock.sp $lines
