# Self-test controller constraints

current_design pasnwell_bist

# Clock
set period 1000.0
create_clock -name clk -period $period [get_ports clk]

# Macro pins
# A, D and WE are launched on the rising edge and the macro latches them as CLK falls,
# so they have half the period less 50 ns for the latch and its delayed CLK.
# The latch reopens only after the wordline is off, so these pins need no hold time.
set macro_inputs [get_ports {mem_a[*] mem_d[*] mem_we}]
set_output_delay -max [expr {$period / 2 + 50}] -clock clk $macro_inputs
set_output_delay -min 0 -clock clk $macro_inputs

# Q is valid at most 300 ns after CLK falls at 500 ns, the datasheet's bound, so it arrives at
# 800 ns and is captured at the next rising edge. It holds through the next decode phase, so it
# cannot change before CLK falls again.
set_input_delay -max [expr {$period / 2 + 300}] -clock clk [get_ports {mem_q[*]}]
set_input_delay -min [expr {$period / 2}] -clock clk [get_ports {mem_q[*]}]

# Hub pins
# The hub's logic is clocked by the same CLK and is given half the period.
set hub_inputs [get_ports {rst_n start}]
set hub_outputs [get_ports {busy done fail fail_address[*]}]
set_input_delay -max [expr {$period / 2}] -clock clk $hub_inputs
set_input_delay -min 0 -clock clk $hub_inputs
set_output_delay -max [expr {$period / 2}] -clock clk $hub_outputs
set_output_delay -min 0 -clock clk $hub_outputs

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# On-chip variation
set_timing_derate -late 1.05
set_timing_derate -early 0.95
