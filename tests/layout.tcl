# Tests of the layout's tap distance

puts "tap distance"
source [file join $root scripts tap_distance.tcl]

# Measure a saved cell of the cases, or return the error
proc measured {name {bounds {0 0 0 0}}} {
    global cases
    set layers {nwell nsubdiffcont psubdiffcont}
    if {[catch {tap_distance_of [dict get [read_mag [file join $cases $name] $layers] boxes] $bounds 0.1} result]} {
        return [list error $result]
    }
    return $result
}

# Check the known answers: the far end of a long well, then a far substrate corner
lassign [measured tap_known.txt] distance where
check "tap distance to the far end of a well" {[string is double $distance] && abs($distance - hypot(19, 1)) < 0.01 && $where eq {20.00 2.00}} "$distance at $where"
lassign [measured tap_substrate.txt {0 -10 20 2}] distance where
check "tap distance to a far substrate corner" {[string is double $distance] && abs($distance - hypot(19, 9)) < 0.01 && $where eq {20.00 -10.00}} "$distance at $where"

# Check that the worse well is taken, in either order
foreach name {tap_two_wells.txt tap_two_wells_swapped.txt} {
    lassign [measured $name] distance where
    check "tap distance takes the worse of two wells ($name)" {[string is double $distance] && abs($distance - hypot(15, 1)) < 0.01} "$distance at $where"
}

# Check inputs that must fail, among them a well tied only by another well's tap
foreach {name what} {tap_untied_well.txt "a well without its own tap" tap_garbled.txt "a garbled box" \
        tap_no_well.txt "a cell without a well" no_such_cell.txt "an absent cell"} {
    lassign [measured $name] distance
    check "tap distance fails on $what" {$distance eq "error"}
}

# Check that the saved labels are read in um, also as written from a GDS read
set labels [dict get [read_mag [file join $cases tap_known.txt] {}] labels]
check "labels are read in um" {[dict get $labels NW] eq {metal1 0.0 0.0 0.5 0.25}} $labels
check "sticky labels are read in um" {[dict get $labels VDD] eq {metal2 1.0 0.0 1.26 0.5}} $labels
