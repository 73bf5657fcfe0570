# Controller timing
current_design quadclock_ctrl

# Clocks from the reference and feedback dividers
create_clock -name clk_ctl -period 10.0 [get_ports clk_ctl]
create_clock -name clk_fbd -period 8.333 [get_ports clk_fbd]
set_clock_uncertainty 0.2 [all_clocks]

# Feedback count crosses as Gray code: bound its skew to one feedback period and leave hold to the synchroniser
set_max_delay 8.333 -from [get_clocks clk_fbd] -to [get_clocks clk_ctl]
set_max_delay 10.0 -from [get_clocks clk_ctl] -to [get_clocks clk_fbd]
set_false_path -hold -from [get_clocks clk_fbd] -to [get_clocks clk_ctl]
set_false_path -hold -from [get_clocks clk_ctl] -to [get_clocks clk_fbd]

# Analog flags, the grant pin and the reset arrive at any time and pass two-flop synchronisers
set_false_path -from [get_ports {vt_lo vt_mid vt_hi lock_smp step_grant rst_n}]

# APB bus, 30 % of the period on each side of the block
set apb_inputs [get_ports {paddr[*] psel penable pwrite pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set_input_delay 3.0 -clock clk_ctl $apb_inputs
set_output_delay 3.0 -clock clk_ctl $apb_outputs

# Static outputs to the analog blocks and the system
set_output_delay 3.0 -clock clk_ctl [get_ports {band[*] bias_en en step_req step_up step_busy lock irq}]

# Drive and load at the block's edge
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
