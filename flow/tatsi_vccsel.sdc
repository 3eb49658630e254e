# tatsi_vccsel: CLK 5 MHz from the macro's CLK pin, as tatsi_phase sees it.
current_design tatsi_vccsel

set period 200.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# 5 % on every delay: late paths 1.05, early ones 0.95
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# EOP changes 0.29 ns (ff_hot, fall) to 0.91 ns (ss_cold, rise) after a rising CLK edge at
# tatsi_phase's CLK pin (phase bench, schematic); the registers take it at the falling edge.
# therm changes with the comparators' decision about 300 ns before EOP rises and is read only at
# the edge that takes EOP; it is given EOP's figures.
set eop_min 0.29
set eop_max 0.91
set launched [get_ports {eop therm[*]}]
set_input_delay -clock clk -min $eop_min $launched
set_input_delay -clock clk -max $eop_max $launched
set_input_transition 1.0 $launched

# code and vsel are read by the host between pulses; 20 % of the period is kept for its wires
set_output_delay -clock clk -max [expr {0.2 * $period}] [get_ports {code[*] vsel[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] vsel[*]}]
set_load 0.02 [get_ports {code[*] vsel[*]}]

# rst_n asserts asynchronously by design; its release goes through a two-flop synchroniser
set_false_path -from [get_ports rst_n]
set_input_transition 1.0 [get_ports rst_n]
set_input_transition 1.0 [get_ports clk]
