# ----------------------------------------------------------------------------
# sar_cal.sdc : 1 MHz calibration clock and port budgets
# ----------------------------------------------------------------------------
current_design sar_cal

# clock
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ports
set inputs  [get_ports {rst_n cmp}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

set_input_delay  -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay  -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
