# Tekmel control logic constraints

# Clocks
# The divider on fmon only enables the Gray register, which fmon clocks, so no register
# runs on a divided clock and none is created. fmon is the only clock of its group.
create_clock -name ref_clk -period 16 [get_ports ref_clk]
create_clock -name fmon -period 2 [get_ports fmon]

# Derate every corner by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Register port and analog controls
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_wr}]
set_input_delay -max 3.2 -clock ref_clk $register_inputs
set_input_delay -min 0.5 -clock ref_clk $register_inputs
set_output_delay -max 3.2 -clock ref_clk [all_outputs]
set_output_delay -min 0.0 -clock ref_clk [all_outputs]

# Asynchronous inputs
# rst_n, vc_high and vc_low are synchronised by two flops, so only their path length is
# bounded and they carry no hold check. The input delay only marks them as constrained.
set async_inputs [get_ports {rst_n vc_high vc_low}]
set_input_delay 0 -clock ref_clk $async_inputs
set_max_delay 2 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Asynchronous clock domains
# Clock groups would drop the bounds on the Gray bits and on rst_n into the fmon
# synchroniser, so fmon to ref_clk loses only its hold check and keeps the bound below.
# No ref_clk register reaches an fmon register.
set_false_path -hold -from [get_clocks fmon] -to [get_clocks ref_clk]

# Gray count into ref_clk
# The count moves once in 8 fmon cycles, so holding its bits to one fmon period keeps
# every sample within one step.
set_max_delay 2 -ignore_clock_latency -from [get_clocks fmon] -to [get_pins gray_meta*/D]
