#-------------------------------------------------------------------
# sar.sdc  the SAR's constraints, 10 MHz bench clock
#-------------------------------------------------------------------
current_design sar

# clock
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# on-chip variation, cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# drivers and loads
set inputs [list [get_ports rst_n] [get_ports ovr_en] [get_ports cmp]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat [get_ports clk] $inputs]
set_load 0.01 [all_outputs]

# port budgets
set_input_delay  -clock clk -max 20 $inputs
set_input_delay  -clock clk -min 0  $inputs
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0  [all_outputs]
