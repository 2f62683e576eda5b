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

    lappend lines "* highest level of the wrong bitline of the critical column through the critical read (design review R8)"
    set wrong [expr {[bit $word 0] ? "BLB0" : "BL0"}]
    set from [expr {$critical * $period + $period / 2}]n
    set to [expr {($critical + 1) * $period}]n
    lappend lines {*}[measure wrong_bitline "max v($wrong) from=$from to=$to"]
    lappend lines "let wrong_bitline_mv = wrong_bitline * 1000"
    return $lines
}
