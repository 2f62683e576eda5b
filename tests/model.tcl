# Tests of the model bench, sourced by tests/run.tcl

source $root/scripts/model.tcl

# Take a deck's control section, and any cards whose names are given, out of a bench
proc bench_parts {name cards} {
    global root
    set text [slurp [file join $root benches $name.sp]]
    set parts {}
    foreach card $cards {
        if {![regexp -line -- "^$card .*(\n\\+.*)*" $text found]} { error "$name has no card $card" }
        lappend parts $found
    }
    if {![regexp {\n(\.control\n.*\n\.endc)\n} $text -> control]} { error "$name has no control section" }
    lappend parts $control
    return $parts
}

# Known answers of the parameter arithmetic
puts "model parameters"
set sense [slower_read {sense1_ns 7 shift1_ns 3 sense0_ns 9 shift0_ns 4}]
check "model keeps the slower read whole (read 0 slower)" {[dict get $sense t_sense_ns] == 9 && [dict get $sense t_shift_ns] == 4} $sense
set sense [slower_read {sense1_ns 9 shift1_ns 4 sense0_ns 7 shift0_ns 3}]
check "model keeps the slower read whole (read 1 slower)" {[dict get $sense t_sense_ns] == 9 && [dict get $sense t_shift_ns] == 4} $sense
set sense [slower_read {sense1_ns 12 shift1_ns 1 sense0_ns 5 shift0_ns 7}]
check "model judges a read by its sum, not its sense delay" {[dict get $sense t_sense_ns] == 12 && [dict get $sense t_shift_ns] == 1} $sense
foreach {case first second} {first 44.5 29.5 second 29.5 44.5} {
    set write [later_write [list t_wordline_ns 20 write0_ns $first write1_ns $second write_errors 0]]
    check "model takes the later cell of the write ($case slower)" {[dict get $write t_write_ns] == 44.5} $write
}
set known {v_trip_mv 400 t_wordline_ns 10 write_errors 0 t_write_ns 30 c_bl_ff 100 i_read_ua 1.01 i_leak_na 10 i_settled_ua 1.2
    t_sense_ns 10 t_shift_ns 5 leak_na_per_bit 2}
set params [model_params [block_figures $known]]
check "model parameters are in seconds, farads, volts and amperes" {abs([dict get $params C_BL] - 1e-13) < 1e-18
    && abs([dict get $params V_TRIP] - 0.4) < 1e-9 && abs([dict get $params I_READ] - 1.01e-6) < 1e-12
    && abs([dict get $params I_LEAK] - 1e-8) < 1e-14 && abs([dict get $params I_STANDBY] - 2e-9) < 1e-15} $params
foreach {name value} {c_bl_ff -100 t_sense_ns 0 v_trip_mv -1 leak_na_per_bit -2} {
    check "model refuses $name of $value" {[catch {block_figures [dict replace $known $name $value]}]}
}
check "model refuses a leakage above the read current" {[catch {block_figures [dict replace $known i_leak_na 2000]}]}
check "model refuses a write that left wrong bits" {[catch {block_figures [dict replace $known write_errors 1]}]}
check "model refuses a missing figure" {[catch {block_figures [dict remove $known t_shift_ns]}]}
check "access error of a slow model" {abs([access_error_pct 110 100] - 10) < 1e-9}
check "access error of a fast model" {abs([access_error_pct 90 100] - 10) < 1e-9}
check "access error refuses a zero reference" {[catch {access_error_pct 90 0}]}
check "model sets a bench parameter" {[set_params ".param cbl=150f ileak=2n vtrip=0.4\n" {ileak 3n}] eq ".param cbl=150f ileak=3n vtrip=0.4\n"}
check "model refuses a parameter that the bench lacks" {[catch {set_params ".param cbl=150f\n" {vtrip 0.4}}]}
set bench "title\nvx a 0 pwl(0 {vdd} 100n {vdd} 101n 0 200n 0 201n {vdd}\n+ 300n {vdd} 301n 0)\nvy b 0 0\n"
check "model finds each fall of a PWL source, over continuation lines" {[source_falls $bench vx] eq {101 301}} [source_falls $bench vx]
check "model refuses a source that is no PWL" {[catch {source_falls $bench vy}]}
check "model refuses a garbled PWL time" {[catch {source_falls "vx a 0 pwl(0 1 1x0n 0)" vx]}]}
set points [regexp -all -inline {[0-9.]+n} [time_points {100}]]
check "forced time points start at the fall, 0.1 ns apart" {[lrange $points 0 2] eq {100.0000n 100.1000n 100.2020n}} [lrange $points 0 2]
check "forced time points widen to about 1.3 ns and stop within 60 ns" {[string trimright [lindex $points end] n] <= 160 && [string trimright [lindex $points end] n] > 158
    && abs([string trimright [lindex $points end] n] - [string trimright [lindex $points end-1] n] - 1.25) < 0.1} [lrange $points end-1 end]
check "model refuses an ngspice error" {[catch {judge test "v = 1\nError: measure t found nothing\n"}]}
check "model refuses a stopped run" {[catch {judge test "doAnalyses: TRAN:  Timestep too small\n"}]}
check "model passes a clean run" {![catch {judge test "v = 1\n"}]}

# The timed model in Icarus: 100 fF to 0.4 V at 1 uA net is 40 ns, then 10 ns of sense and 5 ns of shift
puts "timed model"
set env(SIGNOFF_DIR) [file join $root build tests model]
file mkdir $env(SIGNOFF_DIR)
if {[catch {run_model $params} read]} {
    check "model reads in Icarus" 0 $read
} else {
    check "model access time from its equation" {abs([dict get $read model_access_ns] - 55) < 0.01} $read
    check "model clock-to-Q time adds the wordline" {abs([dict get $read model_clock_to_q_ns] - 65) < 0.01} $read
}
check "model refuses a read current below the leakage" {[catch {run_model [dict replace $params I_READ 5e-9]}]}

# Behaviour of the model: a CLK stopped low, a supply lost in a write
proc behaviour {name body} {
    global root env
    set path [file join $env(SIGNOFF_DIR) $name]
    set channel [open $path.sv w]
    puts $channel "`timescale 1ns / 1ps
module $name;
    logic clk = 1'b1, vdd = 1'b1, vccd = 1'b1;
    logic \[5:0\] address = 6'd5;
    logic \[15:0\] data = 16'h1234, q;
    logic write = 1'b1;
    pasnwell #(.T_WORDLINE(50.0), .C_BL(100e-15), .V_TRIP(0.4), .I_READ(204e-9), .I_LEAK(4e-9), .T_SENSE(25.0),
        .T_SHIFT(15.0), .T_WRITE(100.0), .I_STANDBY(2e-9)) macro (.CLK(clk), .A(address), .D(data), .WE(write), .Q(q),
        .VDD(vdd), .VNW(1'b1), .VCCD(vccd), .VSS(1'b0));
    initial begin
$body
        \$finish;
    end
endmodule"
    close $channel
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $path.vvp $path.sv [file join $root model pasnwell.sv] 2>@1} output]} {
        return "compile: $output"
    }
    catch {exec vvp -n $path.vvp 2>@1} output
    return $output
}
set output [behaviour parked {
        #500 clk = 0;
        #500 clk = 1;
        #2 write = 0;
        #498 clk = 0;
        #400 $display("read %h", q);
        #15000 $display("held %h", q);
        #10000 $display("parked %h", q);}]
check "model reads back its write" {[regexp -line {^read 1234$} $output]} $output
check "model holds Q over a short parked clock" {[regexp -line {^held 1234$} $output]} $output
check "model reports CLK held low" {[regexp -line {CLK held low in standby} $output]} $output
check "model makes Q unknown beyond the parked-clock hold" {[regexp -line {^parked xxxx$} $output]} $output
set output [behaviour outage {
        #500 clk = 0;
        #10 vdd = 0;
        #10 vdd = 1;
        #480 clk = 1;
        #2 write = 0;
        #498 clk = 0;
        #400 $display("after %h", q);}]
check "model loses a write cut by a supply" {[regexp -line {^after xxxx$} $output]} $output
set output [behaviour logic_outage {
        #500 clk = 0;
        #10 vccd = 0;
        #10 vccd = 1;
        #480 clk = 1;
        #2 write = 0;
        #498 clk = 0;
        #400 $display("after %h", q);}]
check "model keeps a write through a loss of VCCD alone" {[regexp -line {^after 1234$} $output]} $output
set output [behaviour short_phase {
        #500 clk = 0;
        #60 clk = 1;
        #2 write = 0;
        #498 clk = 0;
        #400 $display("short %h", q);}]
check "model makes a write cut short by CLK unknown" {[regexp -line {^short xxxx$} $output]} $output

set output [behaviour unknown_clock_read {
        #500 clk = 0;
        #500 clk = 1;
        #2 write = 0;
        #498 clk = 1'bx;
        #10 clk = 0;
        #390 $display("unknown %h", q);
        #100 clk = 1;
        #500 clk = 0;
        #400 $display("after %h", q);}]
check "model makes Q unknown on a CLK at X" {[regexp -line {^unknown xxxx$} $output]} $output
check "model keeps the word through a read with CLK at X" {[regexp -line {^after 1234$} $output]} $output
set output [behaviour unknown_clock_write {
        #500 clk = 0;
        #500 clk = 1;
        #2 data = 16'h5678;
        #498 clk = 1'bx;
        #300 clk = 1;
        #2 write = 0;
        #248 clk = 0;
        #400 $display("read %h", q);}]
check "model spoils the word of a write under a CLK pulse of 1, X, 1" {[regexp -line {^read xxxx$} $output]} $output
set output [behaviour setup_read {
        #500 clk = 0;
        #500 clk = 1;
        #2 write = 0;
        address = 6'd6;
        #497 address = 6'd5;
        #1 clk = 0;
        #400 $display("late %h", q);
        #100 clk = 1;
        #500 clk = 0;
        #400 $display("after %h", q);}]
check "model makes Q unknown on an address 1 ns before CLK falls" {[regexp -line {^late xxxx$} $output]} $output
check "model reports the setup violation" {[regexp {under the 50 ns setup} $output]} $output
check "model keeps the word through a read that misses setup" {[regexp -line {^after 1234$} $output]} $output
set output [behaviour setup_write {
        #500 clk = 0;
        #500 clk = 1;
        #499 data = 16'h5678;
        #1 clk = 0;
        #500 clk = 1;
        #2 write = 0;
        #498 clk = 0;
        #400 $display("read %h", q);}]
check "model spoils the word of a write whose data misses setup" {[regexp -line {^read xxxx$} $output]} $output
set output [behaviour short_high {
        #500 clk = 0;
        #300 write = 0;
        #200 clk = 1;
        #5 clk = 0;
        #400 $display("short %h", q);
        #95 clk = 1;
        #500 clk = 0;
        #400 $display("after %h", q);}]
check "model makes Q unknown after a 5 ns high phase" {[regexp -line {^short xxxx$} $output]} $output
check "model reports the short high phase" {[regexp {under the 200 ns least high phase} $output]} $output
check "model reads again after a full high phase" {[regexp -line {^after 1234$} $output]} $output
set output [behaviour short_low {
        #500 clk = 0;
        #500 clk = 1;
        #2 write = 0;
        #498 clk = 0;
        #295 clk = 1;
        #5 $display("short %h", q);}]
check "model makes a read unknown when the low phase is under 300 ns" {[regexp -line {^short xxxx$} $output]} $output
set output [behaviour fall_without_vccd {
        #500 clk = 0;
        #500 clk = 1;
        #2 data = 16'h5678;
        #400 vccd = 0;
        #98 clk = 0;
        #100 vccd = 1;
        #400 clk = 1;
        #2 write = 0;
        #498 clk = 0;
        #400 $display("read %h", q);}]
check "model spoils a write whose CLK falls without VCCD" {[regexp -line {^read xxxx$} $output]} $output

# Measures of the block benches on stand-in circuits of known answer
puts "model bench measures"
set standin_sense {
.subckt sense_shifter BL BLB Q VDD VCCD VSS
* sense output 7 ns (read 1) and 9 ns (read 0) after the bitline crosses 0.4 V, Q 3 ns after the latch
bs sraw 0 v = 0.9 * (v(BL) > 0.4 ? 1 : 0)
bsb sbraw 0 v = 0.9 * (v(BLB) > 0.4 ? 1 : 0)
rs sraw sin 50
ts sin 0 sout 0 z0=50 td=7n
rso sout 0 50
bso s 0 v = 2 * v(sout)
rsb sbraw sbin 50
tsb sbin 0 sbout 0 z0=50 td=9n
rsbo sbout 0 50
bsbo sb 0 v = 2 * v(sbout)
* latch set by S and cleared by SB, delayed to Q
bset 0 m i = 1e-3 * ((v(s) > 0.45 ? 1 : 0) * (v(m) < 1 ? 1 : 0) - (v(sb) > 0.45 ? 1 : 0) * (v(m) > 0 ? 1 : 0))
cm m 0 1p
bq1 q1raw 0 v = 1.8 * (v(m) > 0.5 ? 1 : 0)
rq q1raw qin 50
tq qin 0 qout 0 z0=50 td=3n
rqo qout 0 50
bqo Q 0 v = 2 * v(qout)
.ends
}
# The latch swings in 1 ns, so its 50% point adds 0.5 ns to each shift.
# A stand-in cell drives 1 uA into both of its bitlines while its wordline is low. Each cell of the bench has its
# other bitline at 0, so only the read bitline takes it, and its data nodes are there only for the bench's .ic.
set standin_cell {
.subckt bitcell BL BLB WLB NW VDD VSSR VSS
rq q 0 1k
rqb qb 0 1k
bbl 0 BL i = 1u * (v(WLB) < 0.45 ? 1 : 0)
bblb 0 BLB i = 1u * (v(WLB) < 0.45 ? 1 : 0)
.ends
}
set lines [list "model sense test" ".param vdd=0.9 vccd=1.8 cbl=100f ileak=0 vtrip=0.4" ".csparam vtrip={vtrip}" $standin_sense $standin_cell]
lappend lines ".subckt bitline_driver BL BLB PDEN WEN D VDD VSS" "bbl BL 0 i = (v(PDEN) > 0.45 ? v(BL) / 1k : 0)" \
    "bblb BLB 0 i = (v(PDEN) > 0.45 ? v(BLB) / 1k : 0)" ".ends" ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y" "r A VGND 1e9" ".ends"
set text [slurp [file join $root benches model_sense.sp]]
regsub -all -line {^\.include .*$|^\.param .*$|^\.csparam .*$} $text "" text
lappend lines {*}[lrange [split $text \n] 1 end]
set output [simulate model_sense [list {*}$lines]]
foreach {name expected} {sense1_ns 7 shift1_ns 3.5 sense0_ns 9 shift0_ns 3.5} {
    set value [figure $output $name]
    check "sense bench $name of a stand-in" {[string is double -strict $value] && abs($value - $expected) < 0.3} "$name = $value"
}

# Bitline bench measures on a stand-in column: 100 fF, 1 nA of held leakage, and a read current that ramps to
# 2 uA over the 4 ns after the wordline's 50% point. The column's 40 fC to the 0.4 V trip then arrive 22.01 ns
# after that point, a mean of 1.819 uA against the settled 2 uA.
proc bitline_standin {name wordline} {
    set parts [bench_parts model_bitline {vbl vblb}]
    set lines [list "model bitline test" ".param vtrip=0.4" ".option method=gear"]
    lappend lines ".subckt probe_cell" "vq xc5_0_q 0 0.9" ".ends" ".subckt probe_tile" "xt2 probe_cell" ".ends" "xcol probe_tile"
    lappend lines "vvdd vdd_rail 0 0.9" "vpden PDEN 0 pwl(0 0.9 1502n 0.9 1504n 0)" "vwlb WLB21 0 $wordline"
    lappend lines "cbl BL0 0 100f" "ileak BL0 0 1n" "bread 0 BL0 i = 2u * min(1, max(0, (time - 1525n) / 4n))"
    lappend lines {*}[lrange $parts 0 end-1] [lindex $parts end] ".end"
    return [simulate $name $lines]
}
set output [bitline_standin bitline_known "pwl(0 0.9 1524n 0.9 1526n 0)"]
foreach {name expected tolerance} {c_bl_ff 100 1 i_leak_na 1 0.01 t_swing_ns 22.01 0.1 i_read_ua 1.819 0.01 i_settled_ua 2.0 0.01} {
    set value [figure $output $name]
    check "bitline bench $name of a stand-in" {[string is double -strict $value] && abs($value - $expected) < $tolerance} "$name = $value"
}
set output [bitline_standin bitline_no_wordline "0.9"]
check "bitline bench refuses a wordline that never falls" {[catch {judge bitline_no_wordline $output}]} $output
