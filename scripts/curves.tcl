#!/usr/bin/env tclsh
# Datasheet curves

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts figures.tcl]
source [file join $root scripts leakage_split.tcl]

set data [file join $root build curves]
set access_corners {tt ss_cold ff_hot}
set supplies {0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1}
set temperatures {0 10 20 30 40 50 60 70}
set samples 50
set sweeps [list \
    access [list signoff/curves.toml column_read --corner [join $access_corners ,] --at vdd=[join $supplies ,] -j 3] \
    leakage [list signoff/curves.toml bitline --corner tt --at temp=[join $temperatures ,] -j 3] \
    butterfly [list signoff/curves.toml butterfly --corner tt] \
    margins [list signoff/pasnwell.toml margins --corner tt --samples $samples -j 3]]

proc fail {message} {
    puts stderr "curves: $message"
    exit 1
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run every sweep into build/curves and record the date, commit and exit code of each
proc sweep {} {
    global root data sweeps
    file mkdir $data
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set changes [expr {[string trim [exec git -C $root status --porcelain --untracked-files=no]] eq "" ? "none" : "uncommitted"}]
    set lines [list "date: [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]" "commit: $commit" "changes: $changes"]
    foreach {name arguments} $sweeps {
        set out [file join $data $name]
        set command "signoff sim [join $arguments] --out build/curves/$name"
        puts "curves: $command"
        set started [clock seconds]
        set code [catch {exec signoff sim {*}$arguments --out $out |& tee [file join $data $name.log] >@ stdout} message]
        if {$code} { puts "curves: $message" }
        puts "curves: $name took [expr {([clock seconds] - $started + 30) / 60}] min"
        lappend lines "$name: $command (exit $code)"
    }
    write_text [file join $data run.txt] "[join $lines \n]\n"
}

# Stop on a run that did not finish, and on any ngspice error whose line does not match one of the allowed patterns
proc check_run {text {allowed {}}} {
    if {[set line [ngspice_stop $text]] ne ""} {
        error "the run stopped: $line"
    }
    foreach line [regexp -all -inline -line {^(?:Error|ERROR)\M.*$} $text] {
        set known 0
        foreach pattern $allowed {
            if {[string match $pattern $line]} { set known 1 }
        }
        if {!$known} { error "ngspice: $line" }
    }
}

# Access time of one column read in ns, or empty where the column does not read. A measure that found no
# edge on Q counts as a failed read, since Q never switched.
proc access_point {text} {
    check_run $text {"Error: measure *"}
    set figures [parse_figures $text {read_errors read_bits write_errors t_access_ns}]
    if {[dict get $figures read_bits] < 1} { error "no bit was read" }
    set missed [regexp -all -line {^Error: measure \S+ found nothing} $text]
    if {[dict get $figures read_errors] > 0 || [dict get $figures write_errors] > 0 || $missed > 0} { return "" }
    set access [dict get $figures t_access_ns]
    if {$access <= 0} { error "an access time of $access ns on a clean read" }
    return $access
}

# Leakage of the 63 held cells into a bitline at 0, with the held wells at VNW and at VDD, in nA
proc leakage_point {text} {
    check_run $text
    set figures [parse_figures $text {leak_na_zero unbiased_na_zero}]
    dict for {name value} $figures {
        if {$value <= 0} { error "$name is $value, not a leakage into the bitline" }
    }
    return [dict values $figures]
}

# Run folder of one corner at one value of a swept setting, such as tt_vdd_0.75
proc run_folder {folder corner setting value} {
    set found {}
    foreach path [glob -nocomplain -type d [file join $folder ${corner}_${setting}_*]] {
        if {[regexp "^[string map {. \\.} $corner]_${setting}_(\[-+0-9.eE\]+)\$" [file tail $path] -> level] && $level == $value} {
            lappend found $path
        }
    }
    if {[llength $found] != 1} { error "[llength $found] runs at $corner, $setting $value in $folder" }
    return [lindex $found 0]
}

proc run_log {folder} {
    set path [file join $folder run.log]
    if {![file exists $path]} { error "no run.log in $folder" }
    return [read_text $path]
}

# Access of every corner and supply: {corner vdd access}, with the access empty where the column did not read
proc access_table {folder corners supplies} {
    set rows {}
    foreach corner $corners {
        foreach vdd $supplies {
            if {[catch {access_point [run_log [run_folder $folder $corner vdd $vdd]]} access]} {
                error "column read at $corner, $vdd V: $access"
            }
            lappend rows [list $corner $vdd $access]
        }
    }
    return $rows
}

# Held-cell leakage at every temperature: {temp biased unbiased}, in nA
proc leakage_table {folder corner temperatures} {
    set rows {}
    foreach temp $temperatures {
        if {[catch {leakage_point [run_log [run_folder $folder $corner temp $temp]]} currents]} {
            error "bitline bench at $corner, $temp C: $currents"
        }
        lappend rows [list $temp {*}$currents]
    }
    return $rows
}

# Transfer curves written by the butterfly deck: the input, then the outputs of halves a and b
proc transfer_curves {text} {
    set lines [split [string trim $text] \n]
    if {![regexp {^\s*v-sweep\s+v\(outa\)\s+v\(outb\)\s*$} [lindex $lines 0]]} {
        error "the curves begin with '[lindex $lines 0]', not the sweep and both outputs"
    }
    set input {}
    set outa {}
    set outb {}
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 3} { error "a curve line holds [llength $values] values: '$line'" }
        foreach value $values {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} { error "a curve line holds '$value'" }
        }
        lassign $values x a b
        if {[llength $input] && $x <= [lindex $input end]} { error "the input does not rise at $x V" }
        lappend input $x
        lappend outa $a
        lappend outb $b
    }
    if {[llength $input] < 10} { error "the curves have [llength $input] points" }
    return [list $input $outa $outb]
}

# Largest square in each lobe of the butterfly of curve A (x, ya) and curve B mirrored about x = y (yb, x).
# Returns a dict with upper and lower, each {side x0 y0} with (x0, y0) the lower left corner, and the worse lobe.
proc largest_square {x ya yb} {
    set root2 [expr {sqrt(2)}]

    # rotate by 45 degrees; u runs across the diagonal and falls along A, v runs along it
    set ua {}
    set ub {}
    set vb {}
    foreach xi $x a $ya b $yb {
        lappend ua [expr {($a - $xi) / $root2}]
        lappend ub [expr {($xi - $b) / $root2}]
        lappend vb [expr {($xi + $b) / $root2}]
    }
    set count [llength $x]
    for {set j 1} {$j < $count} {incr j} {
        if {[lindex $ub $j] <= [lindex $ub [expr {$j - 1}]]} { error "curve B does not fall at [lindex $x $j] V" }
    }

    # diagonal from B to A at each point of A within the span of B, and the corners on B
    set gaps {}
    foreach xi $x a $ya u $ua {
        if {$u < [lindex $ub 0] || $u > [lindex $ub end]} {
            lappend gaps {}
            continue
        }
        set low 0
        set high [expr {$count - 1}]
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {[lindex $ub $middle] <= $u} { set low $middle } else { set high $middle }
        }
        set u0 [lindex $ub $low]
        set u1 [lindex $ub $high]
        set share [expr {$u1 > $u0 ? ($u - $u0) / ($u1 - $u0) : 0}]
        set bx [expr {[lindex $yb $low] + $share * ([lindex $yb $high] - [lindex $yb $low])}]
        set by [expr {[lindex $x $low] + $share * ([lindex $x $high] - [lindex $x $low])}]
        lappend gaps [list [expr {$xi - $bx}] $xi $a $bx $by]
    }

    # take the metastable crossing nearest x = y; the gap is positive in the upper lobe
    set middle -1
    for {set i 0} {$i < $count - 1} {incr i} {
        set this [lindex $gaps $i 0]
        set next [lindex $gaps [expr {$i + 1}] 0]
        if {$this eq "" || $next eq "" || $this <= 0 || $next > 0} { continue }
        if {$middle < 0 || abs([lindex $ua $i]) < abs([lindex $ua $middle])} { set middle $i }
    }
    if {$middle < 0} { error "the butterfly has no metastable crossing" }

    # largest square of each lobe
    set upper {0 0 0}
    set lower {0 0 0}
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $gaps $i] eq ""} { continue }
        lassign [lindex $gaps $i] side ax ay bx by
        if {$i <= $middle && $side > [lindex $upper 0]} { set upper [list $side $bx $by] }
        if {$i > $middle && -$side > [lindex $lower 0]} { set lower [list [expr {-$side}] $ax $ay] }
    }
    if {[lindex $upper 0] <= 0 || [lindex $lower 0] <= 0} { error "the butterfly lacks a lobe" }
    set worse [expr {[lindex $lower 0] < [lindex $upper 0] ? "lower" : "upper"}]
    return [dict create upper $upper lower $lower worse $worse]
}

# Curves of the butterfly deck and their squares, with V(Q) on x and V(QB) on y: the right half's curve is
# (input, outb) and the left half's (outa, input)
proc butterfly {text} {
    lassign [transfer_curves $text] input outa outb
    return [list $input $outa $outb [largest_square $input $outb $outa]]
}

# Figures of every mismatch sample of a margins run, one list a figure in sample order
proc margin_samples {folder count names} {
    set lists [lrepeat [llength $names] {}]
    for {set sample 1} {$sample <= $count} {incr sample} {
        set found [glob -nocomplain -type d [file join $folder *_sample_$sample]]
        if {[llength $found] != 1} { error "[llength $found] run folders of sample $sample in $folder" }
        set path [file join [lindex $found 0] command.log]
        if {![file exists $path]} { error "no command.log in [lindex $found 0]" }
        if {[catch {parse_figures [read_text $path] $names} figures]} { error "sample $sample: $figures" }
        set i 0
        foreach name $names {
            lset lists $i end+1 [dict get $figures $name]
            incr i
        }
    }
    return $lists
}

# Samples, mean and sigma of the write margin and read SNM of a margins run, with the mean and sigma held
# against those that signoff tabled in values.csv for the same run: {name {values mean sigma} ...}
proc margin_statistics {folder count} {
    set tabled [read_values [file join $folder values.csv]]
    set result {}
    foreach name {write_margin read_snm} values [margin_samples [file join $folder margins] $count {write_margin_mv read_snm_mv}] {
        lassign [statistics $values] mean sigma
        foreach statistic {mean sigma} value [list $mean $sigma] {
            set other [tabled_value $tabled ${name}_$statistic]
            if {abs($value - $other) > 1e-4 * abs($other) + 1e-6} { error "the $name $statistic is $value from the samples and $other in values.csv" }
        }
        dict set result $name [list $values $mean $sigma]
    }
    return $result
}

# Mean and sample sigma
proc statistics {values} {
    set count [llength $values]
    if {$count < 2} { error "$count values" }
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values { set squares [expr {$squares + ($value - $mean) ** 2}] }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# One value of signoff's spec/values.csv, from the rows that read_values gives, by its row
proc tabled_value {rows row} {
    set found [lsearch -all -inline -index 0 -exact $rows $row]
    if {[llength $found] != 1} { error "[llength $found] lines of row $row" }
    return [lindex $found 0 2]
}

# Counts in bins of the given width, with edges at the offset plus multiples of the width and the empty bins
# between: {low count ...}
proc histogram {values width {offset 0}} {
    set counts {}
    foreach value $values {
        dict incr counts [expr {int(floor(($value - $offset) / double($width)))}]
    }
    set bins [lsort -integer [dict keys $counts]]
    set result {}
    for {set bin [lindex $bins 0]} {$bin <= [lindex $bins end]} {incr bin} {
        lappend result [expr {$offset + $bin * $width}] [expr {[dict exists $counts $bin] ? [dict get $counts $bin] : 0}]
    }
    return $result
}

# Resolution of the write margin in mV: the bisection of the margins bench halves VDD a step
proc write_resolution {bench vdd} {
    if {![regexp -line {^while wm_step lt (\d+)$} $bench -> steps]} { error "no bisection loop in the margins bench" }
    return [expr {1000.0 * $vdd / 2 ** $steps}]
}

# Bin width of 1, 2 or 5 times a power of ten, at most the sigma
proc bin_width {sigma} {
    set decade [expr {10.0 ** floor(log10($sigma))}]
    foreach step {5 2 1} {
        if {$step * $decade <= $sigma} { return [expr {$step * $decade}] }
    }
}

# Run record of the sweeps: date, commit, changes and one line a sweep
proc read_stamp {path} {
    if {![file exists $path]} { error "no record of the sweeps in $path; run make curves" }
    set stamp {}
    foreach line [split [string trim [read_text $path]] \n] {
        if {![regexp {^(\w+): (.+)$} $line -> key value]} { error "a record line reads '$line'" }
        dict set stamp $key $value
    }
    foreach key {date commit changes access leakage butterfly margins} {
        if {![dict exists $stamp $key]} { error "the record of the sweeps has no $key" }
    }
    return $stamp
}

# Exit code of one sweep in the record
proc sweep_exit {stamp name} {
    if {![regexp {\(exit (\d+)\)$} [dict get $stamp $name] -> code]} { error "the record of the $name sweep has no exit code" }
    return $code
}

# Conditions of a locked corner, as a caption names them
proc conditions {corners name} {
    set corner [lsearch -inline -index 1 $corners $name]
    if {$corner eq ""} { error "no corner $name in the locked limits" }
    if {![regexp {vccd\s*=\s*([0-9.]+)} [dict get $corner params] -> vccd]} { error "corner $name sets no vccd" }
    return "[dict get $corner process], [dict get $corner temp] C, VCCD $vccd V"
}

# Draw one plot with gnuplot from its script, and keep the PNG small
proc draw {name script} {
    global data root
    set png [file join $root doc $name.png]
    set path [file join $data $name.gp]
    write_text $path "set terminal pngcairo noenhanced size 640,400 font \"DejaVu Sans,9\"\nset output \"$png\"\n$script\n"
    if {[catch {exec gnuplot $path 2>@1} message]} { error "gnuplot on $name.gp: $message" }
    set size [file size $png]
    if {$size > 60000} { error "$name.png takes $size bytes" }
    puts "curves: drew doc/$name.png, [expr {($size + 512) / 1024}] kB"
    return $size
}

proc access_plot {rows corners run} {
    global data access_corners
    set colours {tt "#303030" ss_cold "#2060c0" ff_hot "#c03020"}
    set plots {}
    set values {}
    foreach row $rows {
        if {[lindex $row 2] ne ""} { lappend values [lindex $row 2] }
    }
    if {![llength $values]} { error "the column reads at no supply" }
    set bottom [expr {10.0 ** floor(log10([tcl::mathfunc::min {*}$values]))}]
    set top [expr {10.0 ** ceil(log10([tcl::mathfunc::max {*}$values]))}]
    foreach corner $access_corners {
        set read {}
        set failed {}
        foreach row [lsearch -all -inline -index 0 $rows $corner] {
            lassign $row - vdd access
            # a supply that does not read breaks the line and is marked at the foot of the plot
            if {$access eq ""} {
                append read "\n"
                append failed "$vdd\n"
            } else {
                append read "$vdd $access\n"
            }
        }
        write_text [file join $data access_$corner.dat] $read
        set colour [dict get $colours $corner]
        lappend plots "\"$data/access_$corner.dat\" using 1:2 with linespoints lw 1.5 pt 7 ps 0.8 lc rgb \"$colour\" title \"$corner ([conditions $corners $corner])\""
        if {$failed ne ""} {
            write_text [file join $data noread_$corner.dat] $failed
            lappend plots "\"$data/noread_$corner.dat\" using 1:([expr {$bottom * 1.25}]) with points pt 2 ps 2 lw 2 lc rgb \"$colour\" title \"$corner: does not read\""
        }
    }
    return [draw access_vdd [join [list \
        "set title \"Read access time of the column pair, extracted leaves, wordline 50% to Q 50%\"" \
        "set xlabel \"VDD (V)\"" "set ylabel \"Access time (ns)\"" \
        "set logscale y" "set yrange \[$bottom:$top\]" "set xrange \[0.725:1.125\]" "set grid" \
        "set key top right" \
        "set label \"$run\" at screen 0.01, screen 0.02 left font \",7\"" "set bmargin 4" \
        "plot [join $plots {, }]"] \n]]
}

proc leakage_plot {rows run} {
    global data
    set lines {}
    foreach row $rows {
        lassign $row temp biased unbiased
        lappend lines "$temp [expr {1000 * $biased}] [expr {1000 * $unbiased}]"
    }
    write_text [file join $data leakage.dat] "[join $lines \n]\n"
    return [draw leakage_temp [join [list \
        "set title \"Leakage of 63 held cells into a bitline at 0, extracted leaves, tt, VDD 0.9 V\"" \
        "set xlabel \"Temperature (C)\"" "set ylabel \"Leakage (pA)\"" \
        "set logscale y" "set xrange \[-2:72\]" "set grid" "set key top left" \
        "set label \"$run\" at screen 0.01, screen 0.02 left font \",7\"" "set bmargin 4" \
        "plot \"$data/leakage.dat\" using 1:2 with linespoints lw 1.5 pt 7 ps 0.8 lc rgb \"#2060c0\" title \"held wells at VNW (1.8 V)\", \"$data/leakage.dat\" using 1:3 with linespoints lw 1.5 pt 5 ps 0.8 lc rgb \"#c03020\" title \"held wells at VDD (unbiased)\""] \n]]
}

proc butterfly_plot {input outa outb squares run} {
    global data
    set lines {}
    foreach x $input a $outa b $outb { lappend lines "$x $a $b" }
    write_text [file join $data butterfly.dat] "[join $lines \n]\n"
    set worse [dict get $squares worse]
    set objects {}
    set number 1
    foreach lobe {upper lower} {
        lassign [dict get $squares $lobe] side x0 y0
        set style [expr {$lobe eq $worse ? "lw 2 dt solid" : "lw 1 dt 2"}]
        lappend objects "set object $number rect from $x0,$y0 to [expr {$x0 + $side}],[expr {$y0 + $side}] fs empty border lc rgb \"#208020\" $style front"
        incr number
    }
    lassign [dict get $squares $worse] side x0 y0
    set snm [format %.1f [expr {1000 * $side}]]
    return [draw butterfly [join [list \
        "set title \"Read butterfly of the schematic cell, no mismatch, tt, 25 C, VDD 0.9 V\\nwordline on, both bitlines at 0, the row's well at VDD\"" \
        "set xlabel \"V(Q) (V)\"" "set ylabel \"V(QB) (V)\"" \
        "set size ratio -1" "set xrange \[0:0.9\]" "set yrange \[0:0.9\]" "set grid" "set key top right" \
        {*}$objects \
        "set label \"read SNM $snm mV\" at 0.42,0.64 tc rgb \"#208020\"" \
        "set label \"$run\" at screen 0.01, screen 0.02 left font \",7\"" "set bmargin 4" \
        "plot \"$data/butterfly.dat\" using 2:1 with lines lw 1.5 lc rgb \"#2060c0\" title \"left half: Q from QB\", \"$data/butterfly.dat\" using 1:3 with lines lw 1.5 lc rgb \"#c03020\" title \"right half: QB from Q\""] \n]]
}

# Histogram of the samples of one figure; quantized figures get one bin a level
proc histogram_plot {name values label run {resolution {}}} {
    global data samples
    lassign [statistics $values] mean sigma
    if {$resolution eq ""} {
        set width [bin_width $sigma]
        set offset 0
        set note "bins of [format %g $width] mV"
    } else {
        # the bench prints the middle of its last interval, so each bin spans exactly one interval
        set width $resolution
        set offset 0
        set note "one bin a bisection level ([format %.2f $width] mV)"
    }
    set lines {}
    set most 0
    foreach {low count} [histogram $values $width $offset] {
        lappend lines "[expr {$low + $width / 2.0}] $count"
        set most [expr {max($most, $count)}]
    }
    write_text [file join $data $name.dat] "[join $lines \n]\n"
    set floor [expr {$mean - 4 * $sigma}]
    return [draw $name [join [list \
        [format "set title \"%s of the margins bench, schematic cell, tt, 25 C, VDD 0.9 V, %d mismatch samples\\nmean %.1f mV, sigma %.2f mV, mean less 4 sigma %.1f mV\"" $label [llength $values] $mean $sigma $floor] \
        "set xlabel \"$label (mV)\"" "set ylabel \"Samples\"" "set grid ytics" \
        "set style fill solid 0.5 border" "set boxwidth [expr {0.9 * $width}]" \
        "set xrange \[[expr {min($floor, [tcl::mathfunc::min {*}$values]) - $width}]:[expr {[tcl::mathfunc::max {*}$values] + 2 * $width}]\]" \
        "set yrange \[0:[expr {1.4 * $most}]\]" "set key top right" \
        "set arrow 1 from $mean, graph 0 to $mean, graph 1 nohead lc rgb \"#303030\" dt 2" \
        "set arrow 2 from $floor, graph 0 to $floor, graph 1 nohead lc rgb \"#c03020\" dt 2" \
        "set label 1 \"mean\" at $mean, graph 0.8 offset 0.5,0" \
        "set label 2 \"mean - 4 sigma\" at $floor, graph 0.95 offset 0.5,0 tc rgb \"#c03020\"" \
        "set label 3 \"$run\" at screen 0.01, screen 0.02 left font \",7\"" "set bmargin 4" \
        "plot \"$data/$name.dat\" using 1:2 with boxes lc rgb \"#2060c0\" title \"$note\""] \n]]
}

# Read the sweeps, draw every plot into doc/ and record the run in doc/curves.txt
proc plots {} {
    global root data access_corners supplies temperatures samples
    if {[auto_execok gnuplot] eq ""} { error "gnuplot is not installed (apt-get install gnuplot-nox)" }
    set stamp [read_stamp [file join $data run.txt]]
    set run "sweep of commit [dict get $stamp commit], [dict get $stamp date]"
    if {[dict get $stamp changes] ne "none"} { append run ", with uncommitted changes" }
    set corners [read_corners [file join $root signoff pasnwell.limits.toml]]

    # signoff voids the column reads that find no Q edge, so only the access sweep may exit non-zero
    foreach name {leakage butterfly margins} {
        if {[sweep_exit $stamp $name]} { error "the $name sweep exited with [sweep_exit $stamp $name]" }
    }

    # draw the access against VDD
    puts "curves: access against VDD"
    set access [access_table [file join $data access spec column_read] $access_corners $supplies]
    access_plot $access $corners $run

    # draw the leakage against temperature
    puts "curves: leakage against temperature"
    set leakage [leakage_table [file join $data leakage spec bitline] tt $temperatures]
    leakage_plot $leakage $run

    # draw the butterfly and its largest squares
    puts "curves: read butterfly"
    set path [file join $data butterfly spec butterfly tt butterfly.txt]
    if {![file exists $path]} { error "no butterfly curves in $path" }
    lassign [butterfly [read_text $path]] input outa outb squares
    butterfly_plot $input $outa $outb $squares $run

    # draw the margins of the mismatch samples, held against signoff's statistics
    puts "curves: margins of $samples mismatch samples"
    set margins [margin_statistics [file join $data margins spec] $samples]
    foreach name {write_margin read_snm} label {"Write margin" "Read SNM"} {
        set values [lindex [dict get $margins $name] 0]
        set resolution [expr {$name eq "write_margin" ? [write_resolution [read_text [file join $root benches margins_write.sp]] [dict get [lsearch -inline -index 1 $corners tt] vdd]] : ""}]
        histogram_plot $name $values $label $run $resolution
    }

    # record the run
    write_record $stamp $access $leakage $squares $margins
}

# Record of the run behind every plot, for the datasheet to cite
proc write_record {stamp access leakage squares margins} {
    global root access_corners samples
    set lines [list "Datasheet curves" "" \
        "Sweeps started [dict get $stamp date] at commit [dict get $stamp commit] ([expr {[dict get $stamp changes] eq "none" ? "no uncommitted changes" : "with uncommitted changes"}])." \
        "This file and the plots are written by scripts/curves.tcl with gnuplot. make plots draws them again from build/curves, and make curves reruns the sweeps first." ""]
    lappend lines "access_vdd.png: read access time of the column pair against VDD, extracted leaves" "  [dict get $stamp access]"
    if {[sweep_exit $stamp access]} {
        lappend lines "  signoff exits non-zero because it voids a run in which a measure found no Q edge. Each run is judged from its own log."
    }
    foreach corner $access_corners {
        set read {}
        set failed {}
        foreach row [lsearch -all -inline -index 0 $access $corner] {
            lassign $row - vdd value
            if {$value eq ""} { lappend failed $vdd } else { lappend read "$vdd V [format %.1f $value] ns" }
        }
        lappend lines "  $corner: [join $read {, }]"
        lappend lines [expr {[llength $failed] ? "  $corner does not read at [join $failed { and }] V" : "  $corner reads at every supply of the sweep"}]
    }
    lappend lines "" "leakage_temp.png: leakage of the 63 held cells into a bitline at 0, tt, VDD 0.9 V, extracted leaves" "  [dict get $stamp leakage]"
    foreach row $leakage {
        lassign $row temp biased unbiased
        lappend lines [format "  %s C: %.4g pA with the wells at VNW, %.4g pA at VDD, ratio %.1f" $temp [expr {1000 * $biased}] [expr {1000 * $unbiased}] [expr {$unbiased / $biased}]]
    }
    lassign [dict get $squares [dict get $squares worse]] side
    lassign [dict get $squares upper] upper
    lassign [dict get $squares lower] lower
    lappend lines "" "butterfly.png: read butterfly of the schematic cell, tt, 25 C, VDD 0.9 V, no mismatch" "  [dict get $stamp butterfly]" \
        [format "  read SNM %.1f mV (squares of %.1f and %.1f mV)" [expr {1000 * $side}] [expr {1000 * $upper}] [expr {1000 * $lower}]]
    foreach name {write_margin read_snm} title {"write margin" "read SNM"} {
        lassign [dict get $margins $name] - mean sigma
        lappend lines "" "$name.png: $title of $samples mismatch samples of the margins bench, tt, 25 C, VDD 0.9 V, schematic" "  [dict get $stamp margins]" \
            [format "  mean %.1f mV, sigma %.2f mV, mean less 4 sigma %.1f mV" $mean $sigma [expr {$mean - 4 * $sigma}]]
    }
    write_text [file join $root doc curves.txt] "[join $lines \n]\n"
    puts "curves: wrote doc/curves.txt"
}

if {[info script] eq $argv0} {
    cd $root
    switch -- [lindex $argv 0] {
        sweep { sweep }
        plot {
            if {[catch plots message]} { fail $message }
        }
        default {
            puts stderr "usage: tclsh scripts/curves.tcl sweep|plot"
            exit 2
        }
    }
}
