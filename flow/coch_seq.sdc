current_design coch_seq

# CLOCK
# 32.768 kHz from the bench
set clk_period 30517.578
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# PORTS
# en comes from another clock domain and rst_n releases through its own synchroniser, but both are
# still timed against clk, with a fifth of the period outside the block.
set inputs  [get_ports {en rst_n}]
set outputs [get_ports {bias_en pre_en ready}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 $outputs

set_input_delay  -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay  -clock clk -min 0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] $outputs
set_output_delay -clock clk -min 0 $outputs

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
