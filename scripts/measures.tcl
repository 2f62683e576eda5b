# Measures of the pattern benches

proc bit {word index} { expr {($word >> $index) & 1} }

# A transient measure whose failure voids the run: ngspice keeps the old value of a failed measure,
# so the result starts at a sentinel that no real figure takes.
proc measure {name what} {
    return [list "let $name = -1e30" "meas tran $name $what" \
        "if $name lt -1e29" "  echo \"Error: measure $name found nothing\"" "end"]
}

# Check Q after every cycle and time the critical read, as ngspice control lines.
# A cycle is {read|write row word}; reads of a row other than the selected one check the column pair only.
proc pattern_measures {cycles critical width selected period} {
    set lines {}
    lappend lines "* check Q at the end of every cycle: reads count, writes show the written data"
    lappend lines "let read_errors = 0" "let read_bits = 0" "let write_errors = 0"
    set cycle 0
    foreach entry $cycles {
        lassign $entry operation row word
        set columns [expr {$row == $selected || $operation eq "write" ? $width : 2}]
        set at [expr {($cycle + 1) * $period - 10}]n
        for {set c 0} {$c < $columns} {incr c} {
            set name q${c}_$cycle
            set wrong [expr {[bit $word $c] ? "lt" : "gt"}]
            set count [expr {$operation eq "read" ? "read_errors" : "write_errors"}]
            lappend lines {*}[measure $name "find v(Q$c) at=$at"]
            lappend lines "if $name $wrong half_vccd" "  let $count = $count + 1" "end"
            if {$operation eq "read"} { lappend lines "let read_bits = read_bits + 1" }
        }
        incr cycle
    }

    lappend lines "* access: wordline 50% to the last Q 50% of the critical read"
    set from [expr {$critical * $period + $period / 2 - 100}]n
    set before [lindex $cycles [expr {$critical - 1}] 2]
    set word [lindex $cycles $critical 2]
    lappend lines "let t_access = 0"
    for {set c 0} {$c < $width} {incr c} {
        if {[bit $word $c] == [bit $before $c]} { continue }
        set direction [expr {[bit $word $c] ? "rise" : "fall"}]
        lappend lines {*}[measure ta$c "trig v(WLB$selected) val=\$&half_vdd fall=1 td=$from targ v(Q$c) val=\$&half_vccd $direction=1 td=$from"]
        lappend lines "if ta$c gt t_access" "  let t_access = ta$c" "end"
    }
    lappend lines "let t_access_ns = t_access * 1e9"
    lappend lines "* wordline delay of the critical read: CLK 50% to the wordline 50%"
    lappend lines {*}[measure t_wordline "trig v(CLK) val=\$&half_vccd fall=1 td=$from targ v(WLB$selected) val=\$&half_vdd fall=1 td=$from"]
    lappend lines "let t_wordline_ns = t_wordline * 1e9"

    lappend lines "* highest level of the wrong bitline of the critical column through the critical read (design review R8)"
    set wrong [expr {[bit $word 0] ? "BLB0" : "BL0"}]
    set from [expr {$critical * $period + $period / 2}]n
    set to [expr {($critical + 1) * $period}]n
    lappend lines {*}[measure wrong_bitline "max v($wrong) from=$from to=$to"]
    lappend lines "let wrong_bitline_mv = wrong_bitline * 1000"
    return $lines
}

# Search the write margin of both sides of a cell, as ngspice control lines. Cell xcella starts at Q = 0 and is
# written through its BL (source vwritea), cell xcellb starts at Q = 1 and is written through its BLB (vwriteb),
# each on its own row (wordlines wlba and wlbb) with the other bitline at 0. Each run steps the written bitlines
# to VDD less V at the wordline edge, holds one access phase, releases the rows as the macro does and judges the
# stored states at judge_at. The first run, with every bitline at 0, times the wordline edges and counts the
# cells that write themselves; a full write times the flips; then V is bisected on both sides at once between
# 0 (writes) and VDD (holds). The worse side's middle of its last interval is the margin.
proc write_margin_search {steps judge_at stop phase {first_run {}}} {
    set sides {a 1 b -1}
    set lines {}
    lappend lines "* keep the search state in the constants plot, which outlives each transient"
    lappend lines "setplot const" "let write_margin = 1e30" "let write_time = 0" "let self_writes = 0" "let wm_step = 0"
    foreach {side target} $sides {
        foreach name {fall rise held full time margin low high middle level start release end} { lappend lines "let wm_${name}_$side = 0" }
    }

    lappend lines "" "* calibration: every bitline at 0, as the bench starts"
    lappend lines "tran 1n $stop" {*}$first_run
    foreach {side target} $sides {
        lappend lines {*}[measure wl_fall "when v(wlb$side)=\$&half_vdd fall=1"]
        lappend lines {*}[measure wl_rise "when v(wlb$side)=\$&half_vdd rise=1"]
        lappend lines {*}[write_judge xcell$side wm_state $judge_at]
        lappend lines "let wm_fall_$side = wl_fall" "let wm_rise_$side = wl_rise" "let wm_held_$side = wm_state"
        lappend lines "if wm_held_$side * $target gt 0" "  let self_writes = self_writes + 1" "end"
        lappend lines "let wm_start_$side = wm_fall_$side + 1e-9" "let wm_release_$side = wm_rise_$side + 2e-9" "let wm_end_$side = wm_rise_$side + 3e-9"
    }

    # Each level is set by replacing the written bitline's PWL, with no reset, because a reset parses and
    # expands the whole deck again and took as long as the transient itself.
    lappend lines "" "* full write, timed from the wordline edge to the crossing of Q and QB"
    foreach {side target} $sides { lappend lines "let wm_level_$side = vdd_level" {*}[write_level $side] }
    # A 2 ns step limit left 10 samples at tt and at ff_hot on the same side of every bisection step as 1 ns
    # and saves about 15% of the bench, while 5 ns moved the sigma. The calibration keeps 1 ns for its butterfly.
    lappend lines "tran 1n $stop 0 2n"
    foreach {side target} $sides {
        lappend lines {*}[write_judge xcell$side wm_state $judge_at]
        lappend lines "let wm_time_$side = $phase" "let wm_full_$side = wm_state" "if wm_full_$side * $target gt 0"
        lappend lines "  let wm_split = v(xcell$side.q) - v(xcell$side.qb)"
        lappend lines "  let wm_flip = -1e30" "  meas tran wm_flip when wm_split=0 cross=1 from=\$&wm_fall_$side"
        lappend lines "  if wm_flip lt -1e29" "    echo \"Error: the full write of side $side flipped the cell but no crossing was found\"" "  end"
        lappend lines "  let wm_time_$side = wm_flip - wm_fall_$side" "end"
        lappend lines "if wm_time_$side gt write_time" "  let write_time = wm_time_$side" "end"
        lappend lines "let wm_low_$side = 0" "let wm_high_$side = vdd_level" "if wm_full_$side * $target le 0" "  let wm_high_$side = 0" "end"
    }

    lappend lines "" "* bisect V on both sides: low writes, high holds"
    lappend lines "while wm_step lt $steps"
    foreach {side target} $sides {
        lappend lines "  let wm_middle_$side = (wm_low_$side + wm_high_$side) / 2" "  let wm_level_$side = vdd_level - wm_middle_$side"
        lappend lines {*}[lmap line [write_level $side] {string cat "  " $line}]
    }
    lappend lines "  tran 1n $stop 0 2n"
    foreach {side target} $sides {
        lappend lines {*}[lmap line [write_judge xcell$side wm_state $judge_at] {string cat "  " $line}]
        lappend lines "  if wm_state * $target gt 0" "    let wm_low_$side = wm_middle_$side" "  else" "    let wm_high_$side = wm_middle_$side" "  end"
    }
    lappend lines "  let wm_step = wm_step + 1" "end"

    lappend lines "" "* the margin lies within the last interval, so take its middle"
    foreach {side target} $sides {
        lappend lines "let wm_margin_$side = 500 * (wm_low_$side + wm_high_$side)" "if wm_margin_$side lt write_margin" "  let write_margin = wm_margin_$side" "end"
        lappend lines "echo \"side $side: margin \$&wm_margin_$side mV, flip \$&wm_time_$side s, state with bitlines at 0 \$&wm_held_$side V\""
    }
    lappend lines "" "let write_margin_mv = write_margin" "let write_time_ns = write_time * 1e9"
    return $lines
}

# Step the written bitline of one side to its level at the wordline edge and back to 0 after the wordline
proc write_level {side} {
    return [list "alter @vwrite$side\[pwl\] = \[ 0 0 \$&wm_fall_$side 0 \$&wm_start_$side \$&wm_level_$side \$&wm_release_$side \$&wm_level_$side \$&wm_end_$side 0 \]"]
}

# Stored state of a cell at one time, positive for Q = 1
proc write_judge {cell name at} {
    set lines {}
    lappend lines {*}[measure ${name}_q "find v($cell.q) at=$at"] {*}[measure ${name}_qb "find v($cell.qb) at=$at"]
    lappend lines "let $name = ${name}_q - ${name}_qb"
    return $lines
}

# Write every cell of rows a and b against its old data, as ngspice control lines. Row a's cells xcella0 and on
# start at Q = 0 and are written through vwritea, row b's at Q = 1 through vwriteb. A first run with every bitline
# at 0 times each row's wordline, then the written bitlines step to 50 mV short of VDD at the wordline edge, and
# the cells that kept their old data at judge_at are counted. The lift is the higher VSSR of both rows while the
# wordline is on.
proc fighting_measures {cells judge_at stop} {
    set lines {}
    lappend lines "* keep the edges in the constants plot, which outlives each transient"
    lappend lines "setplot const" "let vdd_level = 0" "let half_vdd = 0" "let level = 0"
    foreach side {a b} { foreach name {fall rise start release end} { lappend lines "let ${name}_$side = 0" } }
    lappend lines "op" "let vdd_level = v(vdd_rail)" "let half_vdd = vdd_level / 2"
    lappend lines "" "* wordline edges of each row with every bitline at 0" "tran 1n $stop"
    foreach side {a b} {
        lappend lines {*}[measure wl_fall "when v(wlb$side)=\$&half_vdd fall=1"] {*}[measure wl_rise "when v(wlb$side)=\$&half_vdd rise=1"]
        lappend lines "let fall_$side = wl_fall" "let rise_$side = wl_rise"
        lappend lines "let start_$side = fall_$side + 1e-9" "let release_$side = rise_$side + 2e-9" "let end_$side = rise_$side + 3e-9"
    }
    lappend lines "" "* step every written bitline to 50 mV short of VDD, the least write margin that the rows accept"
    lappend lines "let level = vdd_level - 0.05"
    foreach side {a b} {
        lappend lines "alter @vwrite$side\[pwl\] = \[ 0 0 \$&fall_$side 0 \$&start_$side \$&level \$&release_$side \$&level \$&end_$side 0 \]"
    }
    lappend lines "tran 1n $stop 0 2n"
    lappend lines "" "* count the cells that kept their old data, and take the higher VSSR of both rows while the wordline is on"
    lappend lines "let unflipped = 0"
    foreach {side target} {a 1 b -1} {
        for {set c 0} {$c < $cells} {incr c} {
            lappend lines {*}[write_judge xcell$side$c state $judge_at]
            lappend lines "if state * $target le 0" "  let unflipped = unflipped + 1" "end"
        }
    }
    lappend lines "let lift = 0"
    foreach side {a b} {
        lappend lines {*}[measure peak_$side "max v(vssr$side) from=\$&fall_$side to=\$&rise_$side"]
        lappend lines "if peak_$side gt lift" "  let lift = peak_$side" "end"
    }
    lappend lines "let lift_mv = lift * 1000"
    return $lines
}

# Levels along the read and write paths of a short pattern run, for the Vmin search to name the first signal
# that failed: the wordline enable and wordline of the critical read, the write enable of the first write, and
# the read bitline and sense output of the column pair in the critical read, the lower of both columns.
proc path_measures {cycles critical selected period} {
    set lines {}
    set from [expr {$critical * $period + $period / 2}]n
    set to [expr {($critical + 1) * $period}]n
    lappend lines "* levels along the path of the critical read and the first write"
    lappend lines {*}[measure wlen_peak "max v(WLEN) from=$from to=$to"]
    lappend lines {*}[measure wordline_low "min v(WLB$selected) from=$from to=$to"]
    set write [lsearch -index 0 $cycles write]
    lappend lines {*}[measure wen_peak "max v(WEN) from=[expr {$write * $period + $period / 2}]n to=[expr {($write + 1) * $period}]n"]
    set word [lindex $cycles $critical 2]
    lappend lines "let bitline_peak = 1e30" "let sense_peak = 1e30"
    foreach c {0 1} {
        lassign [expr {[bit $word $c] ? {BL S} : {BLB SB}}] bitline sense
        lappend lines {*}[measure bitline_peak$c "max v($bitline$c) from=$from to=$to"]
        lappend lines {*}[measure sense_peak$c "max v(xss$c.$sense) from=$from to=$to"]
        lappend lines "if bitline_peak$c lt bitline_peak" "  let bitline_peak = bitline_peak$c" "end"
        lappend lines "if sense_peak$c lt sense_peak" "  let sense_peak = sense_peak$c" "end"
    }
    foreach name {wlen_peak wordline_low wen_peak bitline_peak sense_peak} { lappend lines "let ${name}_v = $name" }
    return $lines
}

# Capacitance of each net in nets from the charge of its ramp, less the leakage of the ramp's last 50 ns
# scaled to its 200 ns window. Steps holds each net's levels, phase the spacing of the ramps, and a
# level named by a parameter is read from the deck as NAME_level.
proc load_measures {steps phase nets suffix} {
    set lines {}
    set index 0
    foreach {net step} $steps {
        if {$net in $nets} {
            set start [expr {$index * $phase + 100}]
            set source v[string tolower $net]$suffix
            set name c_[string tolower $net]$suffix
            lappend lines {*}[measure q_$name "integ i($source) from=${start}n to=[expr {$start + 200}]n"]
            lappend lines {*}[measure h_$name "integ i($source) from=[expr {$start + 150}]n to=[expr {$start + 200}]n"]
            set levels [lmap level $step { expr {[string is double $level] ? $level : "${level}_level"} }]
            lappend lines "let ${name}_ff = -(q_$name - 4 * h_$name) / ([lindex $levels 1] - [lindex $levels 0]) * 1e15"
            lappend lines "echo \"${name}_ff = \$&${name}_ff\""
        }
        incr index
    }
    return $lines
}

