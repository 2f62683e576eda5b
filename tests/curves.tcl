# Tests of the datasheet curves

puts "datasheet curves"
source $root/scripts/curves.tcl

proc case_text {name} {
    global cases
    return [read_text [file join $cases $name]]
}

# Access against VDD: a clean read, a supply that does not read, and runs that must stop the plot
check "access is read from a clean column read" {[access_point [case_text curves_access/tt_vdd_0.9/run.log]] == 17.9862}
check "a read error leaves a gap, not a figure" {[access_point [case_text curves_access/tt_vdd_0.75/run.log]] eq ""}
foreach bad {garbled missing zero aborted other_error} {
    check "access of the $bad case fails" {[catch {access_point [case_text curves_access_$bad.log]}]}
}
set rows [access_table $cases/curves_access {tt} {0.9 0.75}]
check "access table keeps the supply that does not read" {$rows eq {{tt 0.9 17.9862} {tt 0.75 {}}}} $rows
check "access table fails on a supply that was not run" {[catch {access_table $cases/curves_access {tt} {0.75 0.8 0.9}}]}
check "access table fails on a corner that was not run" {[catch {access_table $cases/curves_access {tt ss_cold} {0.9}}]}

# Leakage against temperature, with the wells at VNW and at VDD
check "leakage takes both currents in order" {[leakage_point [case_text curves_leakage_known.log]] eq {0.0186045 1.99021}}
foreach bad {garbled missing negative lost} {
    check "leakage of the $bad case fails" {[catch {leakage_point [case_text curves_leakage_$bad.log]}]}
}
set rows [leakage_table $cases/curves_leakage tt {0 70}]
check "leakage table gives each temperature its run" {$rows eq {{0 0.00112668 0.196235} {70 0.990652 47.0712}}} $rows
check "leakage table fails on a temperature that was not run" {[catch {leakage_table $cases/curves_leakage tt {0 10 70}}]}

# Butterfly: stand-in halves that switch at 0.4 and 0.5 V give lobes of 0.4 and 0.5 V, in both orders
lassign [butterfly [case_text curves_butterfly_known.txt]] input outa outb squares
lassign [dict get $squares lower] side x0 y0
check "butterfly finds the smaller lobe (known)" {[dict get $squares worse] eq "lower" && abs($side - 0.4) < 0.006} $squares
check "butterfly places its square (known)" {abs($x0 - 0.5) < 0.006 && abs($y0) < 0.006} $squares
check "butterfly measures the other lobe (known)" {abs([lindex [dict get $squares upper] 0] - 0.5) < 0.006} $squares
lassign [butterfly [case_text curves_butterfly_swapped.txt]] input outa outb squares
lassign [dict get $squares upper] side x0 y0
check "butterfly finds the smaller lobe (swapped)" {[dict get $squares worse] eq "upper" && abs($side - 0.4) < 0.006} $squares
check "butterfly places its square (swapped)" {abs($x0) < 0.006 && abs($y0 - 0.5) < 0.006} $squares
foreach bad {garbled missing} {
    check "butterfly of $bad curves fails" {[catch {butterfly [case_text curves_butterfly_$bad.txt]}]}
}

# Butterfly of two linear halves from 0.9 V at 0.3 V to 0 at 0.6 V, whose square is 0.3 V
set x {}
set y {}
for {set i 0} {$i <= 900} {incr i} {
    lappend x [expr {$i / 1000.0}]
    lappend y [expr {max(0.0, min(0.9, 3.0 * (0.6 - $i / 1000.0)))}]
}
set squares [largest_square $x $y $y]
check "largest square of linear halves" {abs([lindex [dict get $squares upper] 0] - 0.3) < 0.001 && abs([lindex [dict get $squares lower] 0] - 0.3) < 0.001} $squares
check "halves that never cross have no butterfly" {[catch {largest_square $x $y [lrepeat 901 0.9]}]}

# Margin samples against the statistics that signoff tabled
set margins [margin_statistics $cases/curves_margins 3]
lassign [dict get $margins write_margin] values mean sigma
check "write margins of every sample, in order" {$values eq {288.281 267.188 274.219}} $values
check "write margin mean and sigma" {abs($mean - 276.5627) < 1e-3 && abs($sigma - 10.7400) < 1e-3} "$mean $sigma"
lassign [dict get $margins read_snm] values mean sigma
check "read SNM mean and sigma" {abs($mean - 145.0973) < 1e-3 && abs($sigma - 5.1070) < 1e-3} "$mean $sigma"
check "a missing sample fails" {[catch {margin_statistics $cases/curves_margins 4}]}
check "samples that signoff did not table fail" {[catch {margin_statistics $cases/curves_margins 2}]}
check "a garbled sample fails" {[catch {margin_samples $cases/curves_margins_garbled/margins 2 {write_margin_mv}}]}
check "a garbled tabled value fails" {[catch {read_values $cases/curves_margins_garbled/values.csv}]}
check "a tabled value is found by its row" {[tabled_value [read_values $cases/curves_margins/values.csv] write_margin_sigma] == 10.740029903744846}
check "a row that signoff did not table fails" {[catch {tabled_value [read_values $cases/curves_margins/values.csv] read_snm_median}]}

# Histogram bins
check "histogram counts each bin and keeps empty ones" {[histogram {1 2 2 7 9} 5] eq {0 3 5 2}}
check "histogram centres bins on levels with an offset" {[histogram {0 7 7 14} 7 3.5] eq {-3.5 1 3.5 2 10.5 1}}
check "bin width is 1, 2 or 5 a decade, at most the sigma" {[bin_width 7.93] == 5 && [bin_width 0.9] == 0.5 && [bin_width 12] == 10 && [bin_width 2] == 2}
check "write margin resolves VDD over 2 to the bisection steps" {[write_resolution [read_text $root/benches/margins_write.sp] 0.9] == 900.0 / 256}
check "a bench with no bisection loop fails" {[catch {write_resolution "tran 1n 720n" 0.9}]}

# Record of the sweeps and the conditions of the captions
set stamp [read_stamp $cases/curves_stamp_known.txt]
check "record of the sweeps gives commit and date" {[dict get $stamp commit] eq "552fa85" && [dict get $stamp date] eq "2026-12-24 09:35 UTC"}
foreach bad {missing garbled} {
    check "a $bad record of the sweeps fails" {[catch {read_stamp $cases/curves_stamp_$bad.txt}]}
}
check "record gives the exit code of each sweep" {[sweep_exit $stamp access] == 0 && [sweep_exit [dict replace $stamp margins "signoff sim (exit 1)"] margins] == 1}
check "a sweep without its exit code fails" {[catch {sweep_exit [dict replace $stamp margins "signoff sim"] margins}]}
check "an absent record of the sweeps fails" {[catch {read_stamp $cases/no_such_file.txt}]}
set corners [read_corners $root/signoff/pasnwell.limits.toml]
check "captions take the conditions of the locked corners" {[conditions $corners ss_cold] eq "ss, 0 C, VCCD 1.62 V" && [conditions $corners ff_hot] eq "ff, 70 C, VCCD 1.95 V"}
