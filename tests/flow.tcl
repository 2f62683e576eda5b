# Tests of the flow metrics

puts "flow metrics"

# Return the values printed under a name
proc printed {output name} {
    return [regexp -all -inline -line "^$name = (\\S+)$" $output]
}

# Compare one printed figure with its expected value
proc printed_near {output name expected} {
    set values [printed $output $name]
    return [expr {[llength $values] == 2 && abs([lindex $values 1] - $expected) < 1e-4}]
}

# Check the known run: negative hold slack, 4 violations left after 35 and 11 in earlier iterations
lassign [run $root/scripts/flow.tcl $cases/flow_known] code output
check "flow known answer runs" {$code == 0} $output
check "flow setup slack is the setup key" {[printed_near $output setup_slack_ns 197.042]} $output
check "flow hold slack keeps its sign" {[printed_near $output hold_slack_ns -0.0625]} $output
check "flow worst slack is the negative hold slack" {[printed_near $output worst_slack_ns -0.0625]} $output
check "flow violations are the last iteration's" {[printed $output route_violations] eq {{route_violations = 4} 4}} $output
check "flow gives the die area and cell count" {[printed_near $output die_area_um2 5646.0] && [printed $output cell_count] eq {{cell_count = 302} 302}} $output

# Check that the worse slack is taken, whichever check it is
foreach case {setup_worse hold_worse} {
    lassign [run $root/scripts/flow.tcl $cases/flow_$case] code output
    check "flow worst slack is the smaller ($case)" {$code == 0 && [printed_near $output worst_slack_ns 0.35]} $output
    check "flow prints each judged figure once ($case)" {[llength [printed $output worst_slack_ns]] == 2 && [llength [printed $output route_violations]] == 2} $output
}

# Check inputs that must fail
foreach {case what} {missing_key "a missing key" missing_file "a missing route file" garbled "a value that is not a number" broken "a truncated report" none "an absent run folder"} {
    lassign [run $root/scripts/flow.tcl $cases/flow_$case] code output
    check "flow fails on $what" {$code != 0 && [llength [printed $output worst_slack_ns]] == 0} $output
}

# Check that a slack beyond the clock period, the flow's figure for no timed path, is refused
foreach {case what} {unconstrained "an unconstrained setup slack" unconstrained_hold "an unconstrained hold slack"} {
    lassign [run $root/scripts/flow.tcl $cases/flow_$case] code output
    check "flow refuses $what" {$code != 0 && [llength [printed $output worst_slack_ns]] == 0 && [string match "*no path was timed*" $output]} $output
}

# Check the period read from the constraints
source $root/scripts/flow.tcl
check "flow reads the 1000 ns period of its constraints" {[clock_period $root/flow/constraint.sdc] == 1000.0}
check "flow refuses constraints with no period line" {[catch {clock_period $cases/flow_no_period.sdc}]}
check "flow refuses an absent constraints file" {[catch {clock_period $cases/no_such.sdc}]}
