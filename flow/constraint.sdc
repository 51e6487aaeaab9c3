# port budgets at the tree's mean clock arrival ('signoff help timing')
source /opt/signoff/sdc.tcl

# the tester's bench clock, 50 MHz
create_clock -name clk -period 20.0 [get_ports clk]
# bench clock jitter
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on-chip variation, cells and nets, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pads: a strong buffer in, a pad's input (10 fF) out
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set outside [at_mean_arrival clk]
set tested [list [get_ports rst_n] [get_ports start] [get_ports late_limit*]]
# the tester drives on its clock edge: its edge placement (1 ns) and the probe card's wires
# (up to 3 ns) put inputs 1 to 4 ns after the edge; it strobes outputs 4 ns before the next edge
set_input_delay {*}$outside -max 4.0 $tested
set_input_delay {*}$outside -min 1.0 $tested
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ready is asynchronous (the macro's comparator) and reaches only the synchroniser's first flop:
# no clock edge times it. Its wire there is bounded to 2 ns from the pin, a tenth of a cycle of
# the count, and its hold is not checked.
set sync1 [get_pins -quiet {r1$_DFF_PN0_/D}]
# an empty -to would bound every path from ready
if {[llength $sync1] != 1} { error "constraint.sdc: the synchroniser's first flop r1 is not in the netlist" }
set_input_delay 0.0 -clock clk [get_ports ready]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports ready] -to $sync1
set_false_path -hold -from [get_ports ready] -to $sync1
