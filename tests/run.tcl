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
check "standby known answer" {$code == 0 && [regexp -line {^leak_na_per_bit = (\S+)$} $output -> value] && abs($value - 6.046875) < 1e-4} $output
# the array current falls, then rises, by 1.5% of the total a decade lower in gmin
foreach case {known known_rising} {
    lassign [run $root/scripts/standby_scale.tcl $cases/standby_$case.log] code output
    check "standby gmin change ($case)" {$code == 0 && [regexp -line {^gmin_change_pct = (\S+)$} $output -> value] && abs($value - 1.5) < 0.005} $output
}
foreach bad {missing garbled twice negative missing_low garbled_low} {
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
proc judged {name} {
    global cases
    set channel [open $cases/$name]
    set text [read $channel]
    close $channel
    return [judge $text 0.7]
}
set wordline_delays [dict create]
check "vmin passes a clean read" {[judged vmin_output.log] == 1}
check "vmin keeps the wordline delay of a level" {[dict get $wordline_delays 0.70] == 23.25}
check "vmin fails a read error" {[judged vmin_read_error.log] == 0}
check "vmin fails a write error" {[judged vmin_write_error.log] == 0}
check "vmin fails an access edge not found" {[judged vmin_missed_edge.log] == 0}
set wordline_delays [dict create]
check "vmin fails a wordline never found and keeps no delay" {[judged vmin_no_wordline.log] == 0 && ![dict exists $wordline_delays 0.70]}
check "vmin stops on missing path levels" {[catch {judged vmin_missing_path.log}]}

# Failing signal: each level alone at a known supply of 0.8 V, then two at once, where the earlier one is named
set clean {read_errors 1 write_errors 0 wlen_peak_v 0.79 wen_peak_v 0.79 wordline_low_v 0.01 bitline_peak_v 0.6 sense_peak_v 0.7}
foreach {name value expected} {
    wlen_peak_v 0.70 "wordline enable"
    wordline_low_v 0.09 "wordline"
    bitline_peak_v 0.39 "bitline swing"
    sense_peak_v 0.39 "sense"
} {
    set found [failing_signal [dict replace $clean $name $value] 0.8]
    check "vmin names the $expected" {$found eq $expected} "named $found"
}
check "vmin names the Q with every level in place" {[failing_signal $clean 0.8] eq "Q"}
check "vmin takes 0.41 V of bitline as enough at 0.8 V" {[failing_signal [dict replace $clean bitline_peak_v 0.41] 0.8] eq "Q"}
check "vmin names the write enable of a failed write" {[failing_signal [dict replace $clean write_errors 1 wen_peak_v 0.5] 0.8] eq "write enable"}
check "vmin ignores a low write enable without a failed write" {[failing_signal [dict replace $clean wen_peak_v 0.5] 0.8] eq "Q"}
check "vmin names the cell of a failed write with every enable in place" {[failing_signal [dict replace $clean write_errors 1] 0.8] eq "cell write"}
check "vmin names the earlier of two failed signals" {[failing_signal [dict replace $clean wlen_peak_v 0.5 sense_peak_v 0.1] 0.8] eq "wordline enable"}
check "vmin names the earlier of two failed signals in the other order" {[failing_signal [dict replace $clean bitline_peak_v 0.1 wordline_low_v 0.5] 0.8] eq "wordline"}
check "vmin stops on an aborted simulation" {[catch {judged vmin_aborted.log}]}
check "vmin stops on a garbled figure" {[catch {judged vmin_garbled.log}]}
check "vmin stops on any other ngspice error" {[catch {judged vmin_other_error.log}]}
check "lowest pass stops at the first failure" {[lowest_passing {0.9 0.8 0.7 0.6} {1 1 0 1}] == 0.8}
check "lowest pass is empty when the top fails" {[lowest_passing {0.9 0.8} {0 1}] eq ""}
check "lowest pass takes the last level when all pass" {[lowest_passing {0.9 0.8 0.7} {1 1 1}] == 0.7}
proc threshold_runner {threshold levels} {
    global runs
    incr runs [llength $levels]
    lmap level $levels {expr {$level >= $threshold}}
}
foreach threshold {0.7237 0.812 0.81 0.95 0.5} expected {0.73 0.82 0.81 0.95 0.61} {
    set runs 0
    set found [search [list threshold_runner $threshold] $top $floor $step $above]
    check "vmin search finds $expected for a threshold of $threshold V" {$found == $expected} "found $found"
    check "vmin search for $threshold V takes at most 8 runs" {$runs <= 8} "$runs runs"
}
check "vmin search fails when no level reads" {[catch {search [list threshold_runner 1.2] $top $floor $step $above}]}

# Worst junction of the power-up bench on a stand-in table of three junctions
puts "power-up junctions"
set table $cases/powerup_table.txt
lassign [run $root/scripts/powerup_junctions.tcl $cases/powerup_known.log $table] code output
check "power-up worst junction is the unprobed one at 0.7 V" {$code == 0 && [regexp -line {^junction_forward_v = 0.7000$} $output]} $output
check "power-up probed junction is a at 0.5 V" {[regexp -line {^probed_junction_v = 0.5000$} $output]} $output
check "power-up current sums the junction's two devices" {[regexp -line {^probed_junction_ua = (\S+)$} $output -> value] && abs($value - 3.0) < 1e-6} $output
check "power-up charge sums the junction's two devices" {[regexp -line {^probed_junction_pc = (\S+)$} $output -> value] && abs($value - 1.5) < 1e-6} $output
lassign [run $root/scripts/powerup_junctions.tcl $cases/powerup_known_other.log $table] code output
check "power-up probed junction follows the larger bias (substrate to b)" {$code == 0 && [regexp -line {^probed_junction_v = 0.4000$} $output] && [regexp -line {^probed_junction_ua = (\S+)$} $output -> value] && abs($value - 4.0) < 1e-6} $output
foreach bad {garbled missing twice no_current} {
    lassign [run $root/scripts/powerup_junctions.tcl $cases/powerup_$bad.log $table] code output
    check "power-up $bad input fails" {$code != 0 && ![regexp -line {^junction_forward_v} $output]} $output
}
lassign [run $root/scripts/powerup_junctions.tcl $cases/no_such.log $table] code output
check "power-up absent log fails" {$code != 0} $output
lassign [run $root/scripts/powerup_junctions.tcl $cases/powerup_known.log $cases/no_such.txt] code output
check "power-up absent table fails" {$code != 0} $output

# Simulation time table on a stand-in tree of run folders
puts "simulation time table"
lassign [run $root/scripts/cpu_table.tcl $cases/cpu] code output
proc minutes {output configuration group} {
    if {![regexp -line "^$configuration +$group +(\\d+) +(\\S+)$" $output -> runs value]} { return {} }
    return [list $runs $value]
}
check "time table sums the slice's two runs" {$code == 0 && [minutes $output pasnwell spec/slice] eq {2 7.01}} $output
check "time table leaves out a command bench's own output" {[minutes $output pasnwell spec/vmin] eq {2 1.50}} $output
check "time table keeps a fault apart from the bench it reruns" {[minutes $output pasnwell faults/well_switch_same_sense] eq {1 0.10}} $output
check "time table keeps each configuration apart" {[minutes $output array_tile spec/tile] eq {1 0.03}} $output
check "time table totals every run" {[regexp -line {^total +(\S+)$} $output -> total] && $total == 8.64} $output
foreach bad {garbled twice empty} {
    lassign [run $root/scripts/cpu_table.tcl $cases/cpu_$bad] code output
    check "time table fails on a $bad log" {$code != 0} $output
}
lassign [run $root/scripts/cpu_table.tcl $cases/no_such_folder] code output
check "time table fails on an absent folder" {$code != 0} $output

# Planted faults apply to the project exactly as it stands, with no fuzz
puts "planted faults"
foreach patch [lsort [glob $root/tests/faults/*.patch]] {
    set code [catch {exec git -C $root apply --check [file join tests faults [file tail $patch]] 2>@1} output]
    check "[file tail $patch] applies cleanly" {$code == 0} $output
}

# Run a deck of test lines in ngspice under build/tests and return its output
proc simulate {name lines} {
    global root
    set folder [file join $root build tests]
    file mkdir $folder
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    catch {exec ngspice -b $path 2>@1} output
    return $output
}

# Pattern measures of the slice on set waveforms: Q edges of known delay after the wordline
puts "pattern measures"
source $root/scripts/measures.tcl
set pattern {{write 21 1} {write 42 2} {read 21 1}}
proc wave {node levels edges} {
    # one level a cycle, each change at the time given for its cycle, 1 ns edges
    set points [list 0 [lindex $levels 0]]
    set previous [lindex $levels 0]
    foreach level [lrange $levels 1 end] at [lrange $edges 1 end] {
        if {$level != $previous} { lappend points ${at}n $previous [expr {$at + 1}]n $level }
        set previous $level
    }
    return "v$node $node 0 pwl([join $points { }])"
}
proc run_measures {name q0 q1 edges0 edges1} {
    global pattern
    set lines [list "measures test" [wave CLK {1.8 1.8 1.8 0} {0 0 0 2500}] [wave WLB21 {0.9 0.9 0.9 0} {0 0 0 2600}] \
        [wave Q0 [lmap q $q0 {expr {1.8 * $q}}] $edges0] [wave Q1 [lmap q $q1 {expr {1.8 * $q}}] $edges1] \
        "vblb BLB0 0 pwl(0 0 2600n 0 2900n 0.2 2950n 0)" ".control" "tran 0.1n 3000n" \
        "let half_vdd = 0.45" "let half_vccd = 0.9"]
    lappend lines {*}[pattern_measures $pattern 2 2 21 1000]
    lappend lines {echo "wrong_bitline_mv = $&wrong_bitline_mv"} {echo "read_errors = $&read_errors"} {echo "read_bits = $&read_bits"} {echo "t_access_ns = $&t_access_ns"} {echo "t_wordline_ns = $&t_wordline_ns"} ".endc" ".end"
    return [simulate $name $lines]
}
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)" $output -> value]} { return "missing" }
    return $value
}
# Q0 rises 20 ns and Q1 falls 35 ns after the wordline, then the other way round
foreach {case edge0 edge1 expected} {early 2620 2634 34 late 2634 2620 34} {
    set output [run_measures measures_$case {1 0 1} {0 1 0} [list 0 990 $edge0] [list 0 990 $edge1]]
    set access [figure $output t_access_ns]
    check "access picks the later Q edge ($case)" {[string is double -strict $access] && abs($access - $expected) < 0.1} "t_access_ns = $access"
    check "wrong bitline peak is found ($case)" {abs([figure $output wrong_bitline_mv] - 200) < 1}
    check "no read error on right data ($case)" {[figure $output read_errors] == 0 && [figure $output read_bits] == 2}
    check "wordline delay from CLK falling ($case)" {abs([figure $output t_wordline_ns] - 100) < 0.1} "t_wordline_ns = [figure $output t_wordline_ns]"
}
set output [run_measures measures_stuck {1 0 1} {0 1 1} {0 990 2620} {0 990 2634}]
check "a Q that keeps its old value is a read error" {[figure $output read_errors] == 1}
check "a Q that keeps its old value voids the access figure" {[regexp -line {^Error: measure ta1 found nothing} $output]}

# Load capacitances from ramps into known capacitors, one falling, one rising by a parameter's level
puts "load measures"
set steps {WLB {vdd 0} NW {vnw vdd} VSSR {0 0.2}}
proc run_loads {name sources} {
    global steps
    set lines [list "load measures test" {*}$sources "cwlb WLB 0 100f" "cnw NW 0 50f" "cvssr VSSR 0 20f" "rvssr VSSR 0 1g" \
        "vvdd vdd_rail 0 0.9" "vvnw vnw_rail 0 1.8" ".control" "tran 0.5n 1200n" \
        "let vdd_level = v(vdd_rail)\[0\]" "let vnw_level = v(vnw_rail)\[0\]"]
    lappend lines {*}[load_measures $steps 400 {WLB NW VSSR} ""] ".endc" ".end"
    return [simulate $name $lines]
}
set sources {"vwlb WLB 0 pwl(0 0.9 100n 0.9 200n 0 300n 0 310n 0.9)" "vnw NW 0 pwl(0 1.8 500n 1.8 600n 0.9 700n 0.9 710n 1.8)"
    "vvssr VSSR 0 pwl(0 0 900n 0 1000n 0.2 1100n 0.2 1110n 0)"}
set output [run_loads loads_known $sources]
foreach {net expected} {wlb 100 nw 50 vssr 20} {
    set value [figure $output c_${net}_ff]
    check "load of $net from its ramp" {[string is double -strict $value] && abs($value / $expected - 1) < 0.02} "c_${net}_ff = $value"
}
set output [run_loads loads_missing [lrange $sources 0 1]]
check "a ramp with no source fails its measure" {[regexp -line {^Error: measure q_c_vssr found nothing} $output]} $output

# Write-margin search on stand-in cells that write when their written bitline passes a set threshold
puts "write margin search"
proc run_search {name threshold_a threshold_b {drift_b 0}} {
    set lines [list "write margin search test" ".param levela=0 levelb=0 tstepa=60n trela=560n tstepb=60n trelb=560n"]
    lappend lines "* stand-in cell: Q moves at 10 V/us toward the side whose bitline is above the threshold, with the"
    lappend lines "* wordline low, and drift pushes it toward Q = 0 whatever the bitlines"
    lappend lines ".subckt standin bl blb wlb q qb threshold=0.3 drift=0 start=0"
    lappend lines "bmove 0 q i = 10u * (v(wlb) < 0.45) * (0.5 * (1 + tanh((v(bl) - threshold) / 0.0002)) - 0.5 * (1 + tanh((v(blb) - threshold) / 0.0002)) - drift) * (v(q) < 0.9 || v(bl) < v(blb)) * (v(q) > 0 || v(bl) > v(blb) && drift <= 0)"
    lappend lines "cq q 0 1p" "bqb qb 0 v = 0.9 - v(q)" ".ic v(q)={start}" ".ends standin"
    lappend lines "vwla wlba 0 pwl(0 0.9 59n 0.9 61n 0 549n 0 551n 0.9)" "vwlb wlbb 0 pwl(0 0.9 59n 0.9 61n 0 549n 0.9 551n 0.9)"
    foreach {side written other} {a bla blb b blbb blab} {
        lappend lines "vwrite$side $written 0 pwl(0 0 {tstep$side} 0 {tstep$side+1n} {level$side} {trel$side} {level$side} {trel$side+1n} 0)"
        lappend lines "vhold$side $other 0 0"
    }
    lappend lines "xcella bla blb wlba qa qba standin threshold=$threshold_a start=0"
    lappend lines "xcellb blab blbb wlbb qb qbb standin threshold=$threshold_b drift=$drift_b start=0.9"
    lappend lines ".control" "setplot const" "let vdd_level = 0.9" "let half_vdd = 0.45"
    lappend lines {*}[string map {xcella.qb qba xcellb.qb qbb xcella.q qa xcellb.q qb} [write_margin_search 8 700n 720n 5e-7]]
    lappend lines {echo "write_margin_mv = $&write_margin_mv"} {echo "self_writes = $&self_writes"} ".endc" ".end"
    return [simulate $name $lines]
}
proc side_margin {output side} {
    if {![regexp -line "^side $side: margin (\\S+) mV" $output -> value]} { return "missing" }
    return $value
}
# Side a writes above 0.3 V and side b above 0.5 V, so their margins are 600 and 400 mV; then the other way round
foreach {case threshold_a threshold_b worse} {b_worse 0.3 0.5 b a_worse 0.5 0.3 a} {
    set output [run_search search_$case $threshold_a $threshold_b]
    set margin [figure $output write_margin_mv]
    check "write margin is the worse side within half a step ($case)" {[string is double -strict $margin] && abs($margin - 400) <= 900.0 / 512} "write_margin_mv = $margin"
    check "the worse side is side $worse ($case)" {abs([side_margin $output $worse] - $margin) < 1e-6 && [side_margin $output [expr {$worse eq "a" ? "b" : "a"}]] > 596}
    check "no stand-in writes itself ($case)" {[figure $output self_writes] == 0}
}
set output [run_search search_drift 0.3 0.5 0.2]
check "a cell that writes itself is counted" {[figure $output self_writes] == 1} "self_writes = [figure $output self_writes]"

# Fighting row on stand-in cells with inner nodes, some of which need more than the written level; the cell
# grounds peak at set levels inside the wordline window and higher outside it
puts "fighting row"
proc run_fighting {name peak_a peak_b {stuck {a3 a9 b12}} {wordline_b 0}} {
    set lines [list "fighting row test" "vvdd vdd_rail 0 0.9"]
    lappend lines ".subckt standin bl blb wlb threshold=0.3 start=0"
    lappend lines "bmove 0 q i = 10u * (v(wlb) < 0.45) * (0.5 * (1 + tanh((v(bl) - threshold) / 0.0002)) - 0.5 * (1 + tanh((v(blb) - threshold) / 0.0002))) * (v(q) < 0.9 || v(bl) < v(blb)) * (v(q) > 0 || v(bl) > v(blb))"
    lappend lines "cq q 0 1p" "bqb qb 0 v = 0.9 - v(q)" ".ic v(q)={start}" ".ends standin"
    lappend lines "vwla wlba 0 pwl(0 0.9 59n 0.9 61n 0 549n 0 551n 0.9)"
    lappend lines [expr {$wordline_b ? "vwlb wlbb 0 0.9" : "vwlb wlbb 0 pwl(0 0.9 69n 0.9 71n 0 539n 0 541n 0.9)"}]
    lappend lines "vvssra vssra 0 pwl(0 0.8 20n 0.8 21n 0 100n 0 200n $peak_a 300n 0 600n 0 601n 0.8)"
    lappend lines "vvssrb vssrb 0 pwl(0 0.8 20n 0.8 21n 0 150n 0 250n $peak_b 350n 0 600n 0 601n 0.8)"
    foreach {side written other start} {a bl blb 0 b blb bl 0.9} {
        lappend lines "vwrite$side drive$side 0 pwl(0 0 1n 0)"
        for {set c 0} {$c < 16} {incr c} {
            set threshold [expr {"$side$c" in $stuck ? 0.87 : 0.3}]
            lappend lines "r$written$side$c drive$side $written$side$c 1" "v$other$side$c $other$side$c 0 0"
            lappend lines "xcell$side$c bl$side$c blb$side$c wlb$side standin threshold=$threshold start=$start"
        }
    }
    lappend lines ".control" {*}[fighting_measures 16 700n 701n]
    lappend lines {echo "unflipped = $&unflipped"} {echo "lift_mv = $&lift_mv"} ".endc" ".end"
    return [simulate $name $lines]
}
# two cells of row a and one of row b need more than 0.85 V; then row b's ground peaks higher
foreach {case peak_a peak_b} {a_higher 0.3 0.2 b_higher 0.2 0.3} {
    set output [run_fighting fighting_$case $peak_a $peak_b]
    check "fighting row counts the cells that kept their data ($case)" {[figure $output unflipped] == 3} "unflipped = [figure $output unflipped]"
    check "fighting row takes the higher ground inside the wordline ($case)" {abs([figure $output lift_mv] - 300) < 1} "lift_mv = [figure $output lift_mv]"
}
set output [run_fighting fighting_all 0.3 0.2 {}]
check "a fighting row that writes leaves none unflipped" {[figure $output unflipped] == 0} "unflipped = [figure $output unflipped]"
set output [run_fighting fighting_no_wordline 0.3 0.2 {} 1]
check "a wordline that never falls voids the fighting row" {[regexp -line {^Error: measure wl_fall found nothing} $output]} $output

# Margins runner: the drive table of the row driver's inputs, and inputs that must fail
source $root/scripts/margins.tcl
set table "time v(pl5) v(ph2)\n0 0.9 0\n1e-9 0.9 0\n2e-9 0.9 0.45\n3e-9 0.9 0.9\n4e-9 0.9 0.9"
set sources [drive_sources $table {P0 P1}]
check "drive table gives one source a node" {[llength $sources] == 2 && [string match "vp0 P0 0 pwl(*" [lindex $sources 0]]}
check "flat stretches are dropped, edges kept" {[lindex $sources 0] eq "vp0 P0 0 pwl(0 0.9 4e-9 0.9)" && [lindex $sources 1] eq "vp1 P1 0 pwl(0 0 1e-9 0 3e-9 0.9 4e-9 0.9)"} $sources
check "a short drive table fails" {[catch {drive_sources "time v(pl5)\n0 0.9" {P0}}]}
check "a garbled drive value fails" {[catch {drive_sources "time v(pl5)\n0 0.9\n1e-9 nan\n2e-9 0.9" {P0}}]}
check "a drive table with a missing column fails" {[catch {drive_sources $table {P0 P1 WLEN}}]}
# Read margin from the calibration's curves: the curves' known butterfly, whose lobes are 0.4 and 0.5 V, one point
# every 2 ns, behind points before the window that a square must not take
set known [lrange [split [string trim [read_text $cases/curves_butterfly_known.txt]] \n] 1 end]
proc ramp_text {lines {swap 0} {wiggle 0}} {
    set text "time v(in) v(outa) v(outb)\n0 0.9 0 0.9\n1e-09 0.5 0.9 0.1\n"
    set index 0
    foreach line $lines {
        lassign $line x a b
        if {$swap} { lassign [list $b $a] a b }
        set time [expr {110e-9 + 2e-9 * $index}]
        append text "$time $x $a $b\n"
        # a short step just past the crossing of B, in which B rises by more than the input does
        if {$wiggle && $index == 120} { append text "[expr {$time + 1e-12}] [expr {$x + 1e-6}] $a [expr {$b + 0.002}]\n" }
        incr index
    }
    return $text
}
set to [expr {110e-9 + 2e-9 * ([llength $known] - 1)}]
set margin [read_margin [ramp_text $known] 110e-9 $to]
check "read margin is the smaller lobe of the ramp's butterfly" {abs($margin - 400) < 6} $margin
set margin [read_margin [ramp_text $known 1] 110e-9 $to]
check "read margin is the smaller lobe with the halves swapped" {abs($margin - 400) < 6} $margin
set margin [read_margin [ramp_text $known 0 1] 110e-9 $to]
check "read margin takes a curve B that steps back" {abs($margin - 400) < 6} $margin
check "points before the window are left out" {[catch {read_margin [ramp_text $known] 0 $to}]}
check "a ramp with too few points fails" {[catch {read_margin [ramp_text $known] 110e-9 120e-9}]}
check "a garbled curve value fails" {[catch {read_margin [regsub {\n(1\.1e-0?7 \S+ \S+) \S+\n} [ramp_text $known] "\n\\1 nan\n"] 110e-9 $to]}]}
check "a curve line with a missing value fails" {[catch {read_margin [regsub {\n(1\.1e-0?7 \S+ \S+) \S+\n} [ramp_text $known] "\n\\1\n"] 110e-9 $to]}]}
check "curves without their header fail" {[catch {read_margin [join [lrange [split [ramp_text $known] \n] 1 end] \n] 110e-9 $to]}]}
check "a time that does not rise fails" {[catch {read_margin [string map {"\n1e-09 " "\n0 "} [ramp_text $known]] 110e-9 $to]}]}
check "an ngspice error fails the margins run" {[catch {check_output "Error: measure wl_fall found nothing" write}]}
check "an aborted transient fails the margins run" {[catch {check_output "doAnalyses: TRAN:  Timestep too small" write}]}
check "a clean ngspice output passes" {![catch {check_output "side a: margin 400 mV" write}]}
set header "* tt vdd=0.9 sample 3\n.param MC_MM_SWITCH=1\n.option seed=3\n.temp 25\n.param vdd=0.9"

# Margins runner: every file that it opens, writes or simulates lies in its own run folder, the project's
# benches and scripts, or the kit, which a stand-in simulator and a trace of the script's file commands show
puts "margins run folder"
proc outside {entries allowed} {
    set found {}
    foreach entry $entries {
        lassign $entry what path
        set inside 0
        foreach folder [dict get $allowed $what] {
            if {$path eq $folder || [string first $folder/ $path] == 0} { set inside 1 }
        }
        if {!$inside} { lappend found $entry }
    }
    return $found
}
set scratch [file join $root build tests margins_files]
file delete -force $scratch
file mkdir $scratch/run $scratch/bin
set channel [open $scratch/run/header.spice w]
puts $channel $header
close $channel
set channel [open $scratch/run/cells.spice w]
puts $channel "* cells of the run"
close $channel
set channel [open $scratch/bin/ngspice w]
puts $channel "#!/bin/sh\nexec tclsh [file join $cases margins_standin.tcl] \"\$@\""
close $channel
file attributes $scratch/bin/ngspice -permissions 0755
set channel [open $scratch/trace.tcl w]
puts $channel [string map [list @log@ $scratch/trace.txt @script@ $root/scripts/margins.tcl] {
package require csv
set trace [open @log@ w]
rename open traced_open
proc open {path {access r} args} {
    set what [expr {[string match r* $access] && ![string match *+* $access] ? "read" : "write"}]
    puts $::trace [list $what [file normalize $path]]
    traced_open $path $access {*}$args
}
rename file traced_file
proc file {command args} {
    if {$command in {copy rename delete mkdir link}} {
        foreach path [lsearch -all -inline -not -glob $args -*] { puts $::trace [list write [traced_file normalize $path]] }
    }
    traced_file $command {*}$args
}
set argv0 @script@
source @script@
}]
close $channel
set environment [list SIGNOFF_HEADER=$scratch/run/header.spice SIGNOFF_NETLIST=$scratch/run/cells.spice SIGNOFF_DIR=$scratch/run \
    PDK_ROOT=$env(PDK_ROOT) MARGINS_CALLS=$scratch/calls.txt PATH=$scratch/bin:$env(PATH)]
set run [file normalize $scratch/run]
set allowed [dict create read [list $run $root/benches] write [list $run] simulate [list $run] include [list $run [file normalize $env(PDK_ROOT)]]]
foreach mode {margins fighting} figure {write_margin_mv unflipped} value {274.219 0} {
    file delete $scratch/calls.txt
    set code [catch {exec env {*}$environment tclsh $scratch/trace.tcl {*}[lrange $mode [expr {$mode eq "margins"}] end] 2>@1} output]
    check "$mode runs on the stand-in simulator" {$code == 0 && [regexp -line "^$figure = $value\$" $output]} $output
    if {$mode eq "margins"} {
        check "margins squares the stand-in's butterfly" {[regexp -line {^read_snm_mv = (\S+)$} $output -> snm] && abs($snm - 400) < 6} $output
    }
    set entries [split [string trim [read_text $scratch/trace.txt]] \n]
    set calls [split [string trim [read_text $scratch/calls.txt]] \n]
    foreach call $calls {
        lassign $call folder deck
        lappend entries [list simulate [file normalize $folder]] [list simulate [file normalize $deck]]
        foreach path [regexp -all -inline -line {^\.include\s+\S+$} [read_text $deck]] {
            lappend entries [list include [file normalize [file join $folder [lindex $path 1]]]]
        }
    }
    check "$mode reads its drive table from its own run" {[list read $run/drive.txt] in $entries} $entries
    check "$mode simulates two decks, both in its run folder" {[llength $calls] == 2 && [llength [outside $entries $allowed]] == 0} [outside $entries $allowed]
}
set code [catch {exec env {*}$environment tclsh $root/scripts/margins.tcl reading 2>@1} output]
check "margins refuses an unknown mode" {$code != 0 && [regexp {usage} $output]} $output
check "a path outside the run folder is found" {[outside [list [list read $root/build/margins/drive.txt] [list write $run/drive.sp]] $allowed] eq [list [list read $root/build/margins/drive.txt]]}
check "an include outside the run folder and the kit is found" {[llength [outside [list [list include $root/netlist/bitcell.sp]] $allowed]] == 1}

# Summary table of the main job: a known table, then inputs that must fail
puts "slice summary"
lassign [run $root/scripts/summary.tcl $cases/summary/good] code output
set expected "| tt | 0.9 | 0 | 54 | 0 | 20.9 | 3.40 | 21.7 |\n| tt | 1.1 | 2 | 54 | 1 | 6.2 | 4.82 | 27.4 |"
check "summary gives each run a row, lowest VDD first" {$code == 0 && [string match "*$expected" $output]} $output
foreach bad {garbled missing} {
    lassign [run $root/scripts/summary.tcl $cases/summary/$bad] code output
    check "summary of a $bad figure fails" {$code != 0} $output
}
lassign [run $root/scripts/summary.tcl $cases/summary/none] code output
check "summary with no runs fails" {$code != 0} $output

# Leakage split: corners, device card and parts, then inputs that must fail
puts "leakage split"
source $root/scripts/leakage_split.tcl
set corners [read_corners $root/signoff/pasnwell.limits.toml]
set cold [lsearch -inline -index 1 $corners ss_cold]
check "split reads the five locked corners" {[llength $corners] == 5 && [lsort [lmap corner $corners {dict get $corner name}]] eq {ff_hot fs_cold sf_hot ss_cold tt}}
check "split takes ss_cold at 0 C and 0.9 V" {[dict get $cold temp] == 0 && [dict get $cold vdd] == 0.9 && [dict get $cold process] eq "ss"}
set card [access_device $root/netlist/bitcell.sp]
check "split takes the access device of the bitcell" {[regexp {w=2 l=0.15 ad=0.58} $card]} $card
set deck [split_deck $cold $card]
check "split deck biases the well at VNW, then at VDD" {[regexp -line {^vnw nw 0 1.8$} $deck] && [regexp -line {^alter vnw dc=0.9$} $deck] && [regexp -line {^\.temp 0$} $deck]}
set channel [open $cases/split_known.log]
set rows [split_rows [read $channel]]
close $channel
check "split reads both rows" {[dict get $rows biased_total] == 0.0432 && [dict get $rows unbiased_channel] == 10.81}
foreach bad {missing garbled} {
    set channel [open $cases/split_$bad.log]
    set text [read $channel]
    close $channel
    check "split refuses a $bad part" {[catch {split_rows $text}]}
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
    set others [lsort -unique [regexp -all -inline -nocase {sky130_fd_pr__(?!nfet_01v8\M|pfet_01v8\M)\w+} $text]]
    check "[file tail $path] uses nfet_01v8 and pfet_01v8 only, with no kit resistor or capacitor" {[llength $others] == 0} $others
    check "[file tail $path] gives sizes and junctions" {[llength $bare] == 0} [lsort -unique $bare]
    check "[file tail $path] has no m=" {[llength $multiplied] == 0} $multiplied
}

# Benches: no instance of a project subcircuit multiplied by m=, which would give all its copies one mismatch draw
set project {}
foreach path [glob $root/netlist/*.sp] {
    set channel [open $path]
    foreach name [regexp -all -inline -nocase -line {^\.subckt\s+(\S+)} [read $channel]] { lappend project [string tolower $name] }
    close $channel
}
foreach path [glob $root/benches/*.sp] {
    set channel [open $path]
    set text [string map {"\n+" " "} [read $channel]]
    close $channel
    set multiplied {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^x} $line] || ![regexp -nocase {\sm\s*=} $line]} { continue }
        set model [string tolower [lindex [lsearch -all -inline -not [split [string trim $line]] *=*] end]]
        if {$model in $project} { lappend multiplied [lindex $line 0] }
    }
    check "[file tail $path] multiplies no project subcircuit" {[llength $multiplied] == 0} $multiplied
}

# Generated files equal what their scripts make now
puts "generated files"
set scratch [file join $root build tests generated]
file delete -force $scratch
file mkdir $scratch/scripts $scratch/netlist $scratch/benches
foreach script {spice.tcl measures.tcl gen_netlists.tcl gen_benches.tcl gen_sequences.tcl} { file copy $root/scripts/$script $scratch/scripts/ }
foreach path [glob $root/netlist/*.sp] { file copy $path $scratch/netlist/ }
exec tclsh $scratch/scripts/gen_netlists.tcl
exec tclsh $scratch/scripts/gen_benches.tcl
exec tclsh $scratch/scripts/gen_sequences.tcl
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

source [file join $root tests bist.tcl]
source [file join $root tests flow.tcl]
source [file join $root tests model.tcl]
source [file join $root tests curves.tcl]
source [file join $root tests datasheet.tcl]
source [file join $root tests layout.tcl]

# Report, with the listed misses that do not fail
foreach miss $misses { puts "listed miss: $miss" }
file mkdir [file join $root build tests]
set summary "$passed passed, $failed failed"
set channel [open [file join $root build tests summary.txt] w]
puts $channel $summary
close $channel
puts $summary
exit [expr {$failed > 0}]
