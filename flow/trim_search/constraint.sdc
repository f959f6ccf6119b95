current_design trim_search

set clk_period 3906.25
create_clock -name clk -period $clk_period [get_ports clk]

# bs changes once the comparator has fired in phase 1, no sooner than the phase gap after the rising
# edge. The power-on reset must release rst_n in the same window, because rst_n is not synchronized.
set_input_delay -max 100 -clock clk [get_ports {bs rst_n}]
set_input_delay -min 2 -clock clk [get_ports {bs rst_n}]
set_driving_cell -lib_cell sg13g2_nand2_1 -pin Y [get_ports {bs rst_n}]

# trim and short settle before phase 2 starts at the falling edge
set_output_delay -max [expr {$clk_period / 2}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
