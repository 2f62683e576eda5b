# Tests of the datasheet's results table

puts "datasheet results"
source $root/scripts/datasheet.tcl

# Row lines of a table as {row condition value from}, four lines to an entry
proc table_rows {text} {
    set rows {}
    foreach {name condition value from} [lrange [split [string trim $text] \n] 9 end] {
        lappend rows [lmap line [list $name $condition $value $from] {regsub {^\s*(?:\* )?- } $line ""}]
    }
    return $rows
}

check "values are shown to four digits" {[shown 20.8693] eq "20.87" && [shown 0.693977] eq "0.694" && [shown 9.51521e-05] eq "9.515e-05"}
check "large values are shown whole" {[shown 120724.0] eq "120724" && [shown 0.0] eq "0"}
check "rows take their bench from the configuration" {[dict get [row_benches $root/signoff/pasnwell.toml] read_vmin] eq "vmin" && [dict get [row_benches $root/signoff/pasnwell.toml] well_settling] eq "well"}
check "rows of an included file are found" {[dict get [row_benches $root/signoff/pasnwell.toml] model_agreement] eq "model"}

set text [results $cases/datasheet "a test"]
set rows [table_rows $text]
check "the table names its run" {[string match "*values that signoff wrote in a test.*" $text]}
check "every value of every configuration is listed, in order" {[llength $rows] == 13 && [lindex $rows 0 0] eq "``tile_read_current`` (array_tile)" && [lindex $rows 10 0] eq "``sense_mismatch_delay`` (pasnwell_cases)"} $rows
check "each drawn level names its own extraction" {[lindex $rows 1] eq {{``row_end_select`` (row_end)} ss_cold {30.45 ns} {extracted row end}} && [lindex $rows 2 3] eq "extracted array"} $rows
check "each corner of a row keeps its own value" {[lindex $rows 3] eq {``read_access`` {tt vdd=0.9} {20.87 ns} {extracted leaves}} && [lindex $rows 4 2] eq "76.3 ns"} $rows
check "a value without unit stands alone" {[lindex $rows 5 2] eq "120724"} $rows
check "margins rows are schematic, model rows model" {[lindex $rows 6 3] eq "schematic" && [lindex $rows 8 3] eq "model" && [lindex $rows 7 3] eq "model against extracted leaves"} $rows

check "a quoted condition keeps its comma" {[lindex $rows 9 1] eq "tt vdd=0.9, mean of 50 samples" && [lindex $rows 9 2] eq "144 mV"} $rows
check "samples of a row merge into one entry" {[lindex $rows 11] eq {{``self_writes_sf_cold`` (pasnwell_cases)} {sf_cold_vccd18, 2 samples} {0 in every sample} schematic}} $rows
check "unequal samples give their range with the unit" {[lindex $rows 12 2] eq "19.25 ns to 21.5 ns"} $rows
set merged [merge_samples {{a {tt sample 1} 3.0 mV} {a {tt sample 2} 1.0 mV} {a {ff sample 1} 2.0 mV}}]
check "samples merge in both orders, by condition" {$merged eq {{a {tt, 2 samples} {1 mV to 3 mV} {}} {a {ff, 1 sample} {2 mV in every sample} {}}}} $merged
set merged [merge_samples {{a {tt sample 1} 1.0 mV} {a {tt sample 2} 3.0 mV}}]
check "rising samples give the same range" {$merged eq {{a {tt, 2 samples} {1 mV to 3 mV} {}}}} $merged
check "a missing folder fails" {[catch {results $cases/datasheet_none "a test"}]}
check "a garbled value fails" {[catch {read_values $cases/datasheet_garbled/pasnwell/spec/values.csv}]}
check "a short line fails" {[catch {read_values $cases/datasheet_short.csv}]}
check "values without a row fail" {[catch {read_values $cases/datasheet_empty.csv}]}
check "another header fails" {[catch {read_values $cases/datasheet_header.csv}]}
set code [catch {results $cases/datasheet_unknown "a test"} message]
check "a row that no configuration holds fails" {$code == 1 && [string match "*read_speed*" $message]} $message

# Model parameter table: known values given corner by corner, rows in both orders
puts "datasheet model parameters"
check "the locked corners are read in their order" {[corner_names $root/signoff/pasnwell.limits.toml] eq {tt ss_cold ff_hot sf_hot fs_cold}}
set text [parameter_table $cases/model_parameters/known "a test"]
set lines [split [string trim $text] \n]
check "the parameter table names its run, in a comment and in its text" {[string match "*model bench's figures in a test.*" [lindex $lines 0]] && [string match "*model bench's figures in a test.*" [lindex $lines 2]]} [lrange $lines 0 2]
check "the parameter table has a column a corner, in the limits' order" {[lrange $lines 8 14] eq {{     - Unit} {     - ``tt``} {     - ``ss_cold``} {     - ``ff_hot``} {     - ``sf_hot``} {     - ``fs_cold``} {   * - ``T_WORDLINE``}}} [lrange $lines 8 14]
set table {}
foreach {name unit a b c d e} [lrange $lines 14 end] {
    dict set table [regsub {^\s*\* - } $name ""] [lmap line [list $unit $a $b $c $d $e] {regsub {^\s*- } $line ""}]
}
check "the parameter table gives every parameter once" {[dict keys $table] eq {``T_WORDLINE`` ``C_BL`` ``V_TRIP`` ``I_READ`` ``I_LEAK`` ``T_SENSE`` ``T_SHIFT`` ``T_WRITE`` ``I_STANDBY``}} [dict keys $table]
check "C_BL keeps each corner's value" {[dict get $table ``C_BL``] eq {fF 139.5 141.8 138.1 143.7 135.2}} [dict get $table ``C_BL``]
check "T_SENSE keeps each corner's value" {[dict get $table ``T_SENSE``] eq {ns 9.1 33.2 1.3 8.6 8.35}} [dict get $table ``T_SENSE``]
check "a negative held leakage is shown as measured" {[lindex [dict get $table ``I_LEAK``] 1] eq "-0.02213"} [dict get $table ``I_LEAK``]
set code [catch {parameter_table $cases/model_parameters/missing "a test"} message]
check "a parameter missing at one corner fails" {$code == 1 && [string match "*model_t_sense*sf_hot*" $message]} $message
check "a garbled parameter fails" {[catch {parameter_table $cases/model_parameters/garbled "a test"}]}
set code [catch {parameter_table $cases/model_parameters/doubled "a test"} message]
check "a parameter given twice at one corner fails" {$code == 1 && [string match "*twice*" $message]} $message
set code [catch {parameter_table $cases/model_parameters/other_corner "a test"} message]
check "a parameter at no locked corner fails" {$code == 1 && [string match "*no locked corner*" $message]} $message
check "a missing run folder fails" {[catch {parameter_table $cases/model_parameters/none "a test"}]}
