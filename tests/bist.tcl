# Tests of the self-test controller's command bench, sourced by tests/run.tcl

# Figures of the controller benches: known counts, then logs that must fail
puts "self-test bench figures"
set script $root/scripts/bist.tcl
proc counts {output} {
    list [regexp -all -line {^failures = 3$} $output] [regexp -all -line {^unknown_outputs = 5$} $output] \
        [regexp -all -line {^(failures|unknown_outputs) = } $output]
}
lassign [run $script --logic $cases/bist_known.log --logic $cases/bist_known_other.log --reset $cases/bist_reset_known.log] code output
check "bist sums the failures of both logic runs" {$code == 0 && [counts $output] eq {1 1 2}} $output
lassign [run $script --reset $cases/bist_reset_known.log --logic $cases/bist_known_other.log --logic $cases/bist_known.log] code output
check "bist sums them in the other order" {$code == 0 && [counts $output] eq {1 1 2}} $output
lassign [run $script --logic $cases/bist_known.log --reset $cases/bist_reset_known.log] code output
check "bist takes one logic run as it is" {$code == 0 && [regexp -line {^failures = 2$} $output]} $output
foreach bad {missing garbled doubled error} {
    lassign [run $script --logic $cases/bist_$bad.log --reset $cases/bist_reset_known.log] code output
    check "bist logic log $bad fails" {$code != 0 && ![regexp -line {^failures = } $output]} $output
}
foreach {bad path} [list "without its line" $cases/bist_known.log garbled $cases/bist_reset_garbled.log "with a fatal line" $cases/bist_fatal.log] {
    lassign [run $script --logic $cases/bist_known.log --reset $path] code output
    check "bist reset log $bad fails" {$code != 0 && ![regexp -line {^unknown_outputs = } $output]} $output
}
lassign [run $script --logic $cases/bist_known.log] code output
check "bist without a reset log fails" {$code != 0} $output
lassign [run $script --logic $cases/no_such_file.log --reset $cases/bist_reset_known.log] code output
check "bist absent log fails" {$code != 0} $output
lassign [run $script --logs $cases/bist_known.log] code output
check "bist unknown option fails" {$code != 0} $output
