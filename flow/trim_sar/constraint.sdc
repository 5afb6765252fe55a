current_design trim_sar

set period 4.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# controller ports and trim outputs
set_input_delay -max [expr {0.2 * $period}] -clock clk [get_ports {rst_n start}]
set_input_delay -min 0.0 -clock clk [get_ports {rst_n start}]
set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# q comes from the comparator's SR latch, which is clocked from the same clk pin. Its
# clock-to-q is budgeted at 1.2 ns at tt and 2.0 ns at ss and 125 C, and it holds until
# the next decision. The earliest change is taken as half the typical figure.
set_input_delay -max [expr {0.5 * $period}] -clock clk [get_ports q]
set_input_delay -min 0.6 -clock clk [get_ports q]
