# hibskew logic constraints

# Clock
create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and nets by 5 %
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Detector output
# This window is the timing rule that keeps early away from the clk edge.
set_input_delay -max 9.0 -clock clk [get_ports early]
set_input_delay -min 8.0 -clock clk [get_ports early]

# Reset
# rst_n is asynchronous and its release is retimed inside by two flip-flops.
# Mid-cycle arrival bounds recovery and removal at that synchroniser.
set_input_delay 5 -clock clk [get_ports rst_n]

# Register port
set_input_delay 2 -clock clk [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_output_delay 2 -clock clk [get_ports {reg_rdata[*]}]

# Line codes change from 0.1 ns and settle by 3 ns after clk100 at the clk pin
# The detector's held decision comes from the fifth mesh edge after clk100 rises, whose leaf edge
# was launched with the codes that the lines registered at the third. The early bound keeps every
# change clear of the clk100 edge itself, and the benches land the codes inside this window.
set_output_delay -max 7.0 -clock clk [get_ports {coarse_sel[*] fine_en[*] coarse_odd}]
set_output_delay -min -0.1 -clock clk [get_ports {coarse_sel[*] fine_en[*] coarse_odd}]

# Status outputs
set_output_delay 2 -clock clk [get_ports {locked lock_lost search_failed}]

# Line clear
set_output_delay 2 -clock clk [get_ports line_clear]
