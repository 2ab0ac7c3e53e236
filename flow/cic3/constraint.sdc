current_design cic3

# 1.024 khz
create_clock -name clk -period 976562.5 [get_ports clk]

# host side
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# bs settles within 50 us of the rising edge, and the host launches en and rst_n on that edge;
# the registers sample on the falling one. delays count from the ideal edge: the tree's few ns
# are lost in the half period
set inputs [get_ports {rst_n en bs}]
set_input_delay -clock clk -max 50000 $inputs
set_input_delay -clock clk -min 0 $inputs

# host captures data and valid on the next rising edge
set outputs [all_outputs]
set_output_delay -clock clk -max 50000 $outputs
set_output_delay -clock clk -min 0 $outputs

# 5% on cells and nets
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
