current_design mode_ctrl

set clk_period 20.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

# ASYNCHRONOUS REQUESTS
# lna_en, test_req and duty_req enter through two-flop synchronisers and
# have no timing relation to clk.
set_false_path -from [get_ports {lna_en test_req duty_req}]

# RESET AND OUTPUTS
set_input_delay $io_delay -clock clk [get_ports rst_n]
set_output_delay $io_delay -clock clk [get_ports {core_en det_en att_en test_ready duty}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n lna_en test_req duty_req}]
set_load 0.02 [all_outputs]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05
