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
# written through its BL (parameter levela), cell xcellb starts at Q = 1 and is written through its BLB (levelb),
# each on its own row (wordlines wlba and wlbb) with the other bitline at 0. Each run steps the written bitlines
# to VDD less V at the wordline edge, holds one access phase, releases the rows as the macro does and judges the
# stored states at judge_at. The first run, with every bitline at 0, times the wordline edges and counts the
# cells that write themselves; a full write times the flips; then V is bisected on both sides at once between
# 0 (writes) and VDD (holds). The worse side is the margin.
proc write_margin_search {steps judge_at stop phase {first_run {}}} {
    set sides {a 1 b -1}
    set lines {}
    lappend lines "* keep the search state in the constants plot, which outlives each transient"
    lappend lines "setplot const" "let write_margin = 1e30" "let write_time = 0" "let self_writes = 0" "let wm_step = 0"
    foreach {side target} $sides {
        foreach name {fall rise held full time margin low high middle level edge} { lappend lines "let wm_${name}_$side = 0" }
    }

    lappend lines "" "* calibration: every bitline at 0"
    lappend lines "alterparam levela=0" "alterparam levelb=0" "reset" "tran 1n $stop" {*}$first_run
    foreach {side target} $sides {
        lappend lines {*}[measure wl_fall "when v(wlb$side)=\$&half_vdd fall=1"]
        lappend lines {*}[measure wl_rise "when v(wlb$side)=\$&half_vdd rise=1"]
        lappend lines {*}[write_judge xcell$side wm_state $judge_at]
        lappend lines "let wm_fall_$side = wl_fall" "let wm_rise_$side = wl_rise" "let wm_held_$side = wm_state"
        lappend lines "if wm_held_$side * $target gt 0" "  let self_writes = self_writes + 1" "end"
        lappend lines "let wm_edge_$side = wm_fall_$side" "alterparam tstep$side=\$&wm_edge_$side"
        lappend lines "let wm_edge_$side = wm_rise_$side + 2e-9" "alterparam trel$side=\$&wm_edge_$side"
    }

    lappend lines "" "* full write, timed from the wordline edge to the crossing of Q and QB"
    foreach {side target} $sides { lappend lines "let wm_level_$side = vdd_level" "alterparam level$side=\$&wm_level_$side" }
    # A 2 ns step limit left 10 samples at tt and at ff_hot on the same side of every bisection step as 1 ns
    # and saves about 15% of the bench, while 5 ns moved the sigma. The calibration keeps 1 ns for its butterfly.
    lappend lines "reset" "tran 1n $stop 0 2n"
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
        lappend lines "  alterparam level$side=\$&wm_level_$side"
    }
    lappend lines "  reset" "  tran 1n $stop 0 2n"
    foreach {side target} $sides {
        lappend lines {*}[lmap line [write_judge xcell$side wm_state $judge_at] {string cat "  " $line}]
        lappend lines "  if wm_state * $target gt 0" "    let wm_low_$side = wm_middle_$side" "  else" "    let wm_high_$side = wm_middle_$side" "  end"
    }
    lappend lines "  let wm_step = wm_step + 1" "end"

    foreach {side target} $sides {
        lappend lines "let wm_margin_$side = 1000 * wm_low_$side" "if wm_margin_$side lt write_margin" "  let write_margin = wm_margin_$side" "end"
        lappend lines "echo \"side $side: margin \$&wm_margin_$side mV, flip \$&wm_time_$side s, state with bitlines at 0 \$&wm_held_$side V\""
    }
    lappend lines "" "let write_margin_mv = write_margin" "let write_time_ns = write_time * 1e9"
    return $lines
}

# Stored state of a cell at one time, positive for Q = 1
proc write_judge {cell name at} {
    set lines {}
    lappend lines {*}[measure ${name}_q "find v($cell.q) at=$at"] {*}[measure ${name}_qb "find v($cell.qb) at=$at"]
    lappend lines "let $name = ${name}_q - ${name}_qb"
    return $lines
}

# Read static noise margin from the butterfly of two cell halves, as ngspice control lines.
# The halves share an input that ramps slowly between the times from and to, with the wordline on.
proc butterfly_lines {from to} {
    set text {* take both halves over the slow ramp of their common input
let first = 0
while time[first] lt $from
  let first = first + 1
end
let last = length(time) - 1
while time[last] gt $to
  let last = last - 1
end
let x = v(in)[first,last]
let ya = v(outa)[first,last]
let yb = v(outb)[first,last]
let n = length(x)
let root = sqrt(2)

* rotate the butterfly by 45 degrees; half B is mirrored about x = y
let ua = (ya - x) / root
let va = (ya + x) / root
let ub = (x - yb) / root
let vb = (x + yb) / root

* diagonal between the curves at each point of half A; ua falls and ub rises along the sweep
let gap = ua * 0
let found = ua * 0
let i = 0
let j = n - 2
while i < n
  while j >= 0
    if ub[j] <= ua[i]
      break
    end
    let j = j - 1
  end
  if j < 0
    break
  end
  if ua[i] <= ub[n - 1]
    let k = j
    if k > n - 2
      let k = n - 2
    end
    let t = (ua[i] - ub[k]) / (ub[k + 1] - ub[k])
    let gap[i] = va[i] - (vb[k] + t * (vb[k + 1] - vb[k]))
    let found[i] = 1
  end
  let i = i + 1
end

* take the metastable crossing nearest x = y; the diagonal is positive in the upper lobe
let middle = -1
let i = 0
while i < n - 1
  if found[i] > 0 and found[i + 1] > 0 and gap[i] > 0 and gap[i + 1] <= 0
    if middle < 0
      let middle = i
    else
      if abs(ua[i]) < abs(ua[middle])
        let middle = i
      end
    end
  end
  let i = i + 1
end

* largest square of each lobe
let upper = 0
let lower = 0
if middle >= 0
  let i = 0
  while i < n
    if found[i] > 0
      if i <= middle and gap[i] > upper
        let upper = gap[i]
      end
      if i > middle and -gap[i] > lower
        let lower = -gap[i]
      end
    end
    let i = i + 1
  end
end
let lobe = upper
if lower < upper
  let lobe = lower
end
if lobe > 0
  let read_snm = 1000 * lobe / root
  echo "read_snm_mv = $&read_snm"
else
  echo "Error: the butterfly has no metastable crossing or lacks a lobe"
end
}
    return [split [string map [list \$from $from \$to $to] $text] \n]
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
