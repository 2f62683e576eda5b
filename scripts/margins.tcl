#!/usr/bin/env tclsh
# Read and write margins of one cell

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts figures.tcl]

set figures {write_margin_mv write_time_ns self_writes}
set recorded {P0 P1 WLEN WEN}

proc fail {message} {
    puts stderr "margins: $message"
    exit 1
}

# Turn the drive deck's table (time, then one column a node) into PWL sources on the given nodes
proc drive_sources {text nodes {tolerance 0.002}} {
    set rows [lmap line [split [string trim $text] \n] { string trim $line }]
    if {[llength $rows] < 3} { error "the drive table has [llength $rows] lines" }
    set columns [llength [lindex $rows 0]]
    if {$columns != [llength $nodes] + 1} { error "the drive table has $columns columns for [llength $nodes] nodes" }
    set points [lrepeat [llength $nodes] {}]
    set last -1
    foreach row [lrange $rows 1 end] {
        if {[llength $row] != $columns} { error "a drive line has [llength $row] values: '$row'" }
        foreach value $row {
            if {![string is double -strict $value]} { error "a drive line holds '$value'" }
        }
        set time [lindex $row 0]
        if {$time <= $last} { continue }
        set last $time
        for {set i 0} {$i < [llength $nodes]} {incr i} {
            lset points $i [concat [lindex $points $i] [list $time [lindex $row [expr {$i + 1}]]]]
        }
    }
    set lines {}
    foreach node $nodes list $points {
        lappend lines "v[string tolower $node] $node 0 pwl([join [simplify $list $tolerance] { }])"
    }
    return $lines
}

# Drop the points of a waveform {t v t v ...} that lie within tolerance of the line through their neighbours
# that are kept, since every PWL point is a breakpoint that costs the transient time steps
proc simplify {points tolerance} {
    set count [expr {[llength $points] / 2}]
    if {$count <= 2} { return $points }
    set keep [lrepeat $count 0]
    lset keep 0 1
    lset keep end 1
    set spans [list [list 0 [expr {$count - 1}]]]
    while {[llength $spans]} {
        set spans [lassign $spans span]
        lassign $span first last
        lassign [lrange $points [expr {2 * $first}] [expr {2 * $first + 1}]] t0 v0
        lassign [lrange $points [expr {2 * $last}] [expr {2 * $last + 1}]] t1 v1
        set worst 0
        set index -1
        for {set i [expr {$first + 1}]} {$i < $last} {incr i} {
            lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 1}]] t v
            set error [expr {abs($v - ($v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)))}]
            if {$error > $worst} {
                set worst $error
                set index $i
            }
        }
        if {$worst > $tolerance} {
            lset keep $index 1
            lappend spans [list $first $index] [list $index $last]
        }
    }
    set kept {}
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $keep $i]} { lappend kept {*}[lrange $points [expr {2 * $i}] [expr {2 * $i + 1}]] }
    }
    return $kept
}

# Curves of the write deck's calibration run from one time to another: the common input and both halves' outputs
proc ramp_curves {text from to} {
    set lines [split [string trim $text] \n]
    if {![regexp {^\s*time\s+v\(in\)\s+v\(outa\)\s+v\(outb\)\s*$} [lindex $lines 0]]} {
        error "the butterfly curves begin with '[lindex $lines 0]', not time, the input and both outputs"
    }
    set input {}
    set outa {}
    set outb {}
    set last -1
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 4} { error "a butterfly line holds [llength $values] values: '$line'" }
        foreach value $values {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} { error "a butterfly line holds '$value'" }
        }
        lassign $values time x a b
        if {$time <= $last} { error "the butterfly's time does not rise at $time s" }
        set last $time
        if {$time < $from || $time > $to} { continue }
        lappend input $x
        lappend outa $a
        lappend outb $b
    }
    if {[llength $input] < 10} { error "the butterfly has [llength $input] points between $from and $to s" }
    return [list $input $outa $outb]
}

# Read static noise margin in mV from the curves of a slow ramp. Curve B's points need not all rise across the
# diagonal, since a short time step near a breakpoint can leave an output wiggle larger than the input's step, so
# each point of A is matched on B by a scan from B's far end that only moves back.
proc ramp_square {x ya yb} {
    set count [llength $x]
    set root [expr {sqrt(2)}]

    # rotate the butterfly by 45 degrees; half B is mirrored about x = y
    foreach xi $x a $ya b $yb {
        lappend ua [expr {($a - $xi) / $root}]
        lappend va [expr {($a + $xi) / $root}]
        lappend ub [expr {($xi - $b) / $root}]
        lappend vb [expr {($xi + $b) / $root}]
    }

    # diagonal between the curves at each point of A; ua falls and ub rises along the ramp
    set gaps [lrepeat $count {}]
    set j [expr {$count - 2}]
    for {set i 0} {$i < $count} {incr i} {
        set u [lindex $ua $i]
        while {$j >= 0 && [lindex $ub $j] > $u} { incr j -1 }
        if {$j < 0} { break }
        if {$u > [lindex $ub end]} { continue }
        set k [expr {min($j, $count - 2)}]
        set share [expr {($u - [lindex $ub $k]) / ([lindex $ub $k+1] - [lindex $ub $k])}]
        lset gaps $i [expr {[lindex $va $i] - ([lindex $vb $k] + $share * ([lindex $vb $k+1] - [lindex $vb $k]))}]
    }

    # take the metastable crossing nearest x = y; the diagonal is positive in the upper lobe
    set middle -1
    for {set i 0} {$i < $count - 1} {incr i} {
        set this [lindex $gaps $i]
        set next [lindex $gaps $i+1]
        if {$this eq "" || $next eq "" || $this <= 0 || $next > 0} { continue }
        if {$middle < 0 || abs([lindex $ua $i]) < abs([lindex $ua $middle])} { set middle $i }
    }
    if {$middle < 0} { error "the butterfly has no metastable crossing" }

    # largest square of each lobe
    set upper 0
    set lower 0
    for {set i 0} {$i < $count} {incr i} {
        set gap [lindex $gaps $i]
        if {$gap eq ""} { continue }
        if {$i <= $middle && $gap > $upper} { set upper $gap }
        if {$i > $middle && -$gap > $lower} { set lower [expr {-$gap}] }
    }
    if {$upper <= 0 || $lower <= 0} { error "the butterfly lacks a lobe" }
    return [expr {1000 * min($upper, $lower) / $root}]
}

# Read static noise margin in mV, from the calibration's curves between two times
proc read_margin {text from to} {
    lassign [ramp_curves $text $from $to] input outa outb
    return [ramp_square $input $outa $outb]
}

# Stop on any ngspice error, since every measure of these decks is needed
proc check_output {output name} {
    if {[set line [ngspice_stop $output]] ne "" || [regexp -nocase -line {^error\M.*$} $output line]} {
        error "$name: $line"
    }
}

# Make a deck of a generated bench, whose leaf cells all come from signoff's netlist
proc deck_text {bench} {
    global root env
    set header [read_text $env(SIGNOFF_HEADER)]
    set text [read_text [file join $root benches $bench]]
    regsub -all -line {^\.include \.\./netlist/\S+$} $text "" text
    return [command_deck [string range $text 0 [expr {[string first \n $text] - 1}]] $header $text]
}

proc run_deck {name bench} {
    global env
    set path [file join $env(SIGNOFF_DIR) $name]
    set channel [open $path.sp w]
    puts $channel [deck_text $bench]
    close $channel
    puts "margins: running $bench"
    if {[catch {exec sh -c "cd '$env(SIGNOFF_DIR)' && ngspice -b '$path.sp' > '$path.log' 2>&1"} message]} {
        error "ngspice failed on $bench: $message\n[string range [read_text $path.log] end-2000 end]"
    }
    set output [read_text $path.log]
    check_output $output $bench
    return $output
}

if {[info script] eq $argv0} {
    set mode [lindex $argv 0]
    if {[llength $argv] > 1 || $mode ni {"" fighting}} { fail "usage: tclsh scripts/margins.tcl ?fighting?" }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
        if {![info exists env($name)]} { fail "$name is not set; run under signoff" }
    }

    # record the row driver's inputs in one write cycle, with this sample's mismatch, in this run's own folder
    set table [file join $env(SIGNOFF_DIR) drive.txt]
    file delete $table
    if {[catch {run_deck drive_deck margins_drive.sp} output]} { fail $output }
    if {![file exists $table]} { fail "the drive deck wrote no drive.txt" }
    if {[catch {drive_sources [read_text $table] $recorded} sources]} { fail $sources }
    set channel [open [file join $env(SIGNOFF_DIR) drive.sp] w]
    puts $channel [join $sources \n]
    close $channel

    # write every cell of both rows against its old data
    if {$mode eq "fighting"} {
        if {[catch {run_deck fight_deck margins_fight.sp} output]} { fail $output }
        if {[catch {parse_figures $output {unflipped lift_mv}} values]} { fail $values }
        dict for {name value} $values { puts "$name = $value" }
        exit 0
    }

    # write both sides, then square the butterfly of the calibration run
    if {[catch {run_deck write_deck margins_write.sp} output]} { fail $output }
    foreach line [regexp -all -inline -line {^side .*$} $output] { puts "margins: $line" }
    if {[catch {parse_figures $output [list butterfly_from butterfly_to {*}$figures]} values]} { fail $values }
    set curves [file join $env(SIGNOFF_DIR) butterfly.txt]
    if {[catch {read_margin [read_text $curves] [dict get $values butterfly_from] [dict get $values butterfly_to]} snm]} { fail $snm }
    puts "read_snm_mv = [format %.6g $snm]"
    foreach name $figures { puts "$name = [dict get $values $name]" }
}
