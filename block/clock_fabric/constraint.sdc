# clock_fabric: two unrelated clocks, each through its own chain of pt_ck12 clock cells, and
# clock A divided by 2, 4 and 8
create_clock -name clk_a -period 5.0 [get_ports CLK_A]
create_clock -name clk_b -period 6.18 [get_ports CLK_B]
create_generated_clock -name clk_a_div2 -source [get_ports CLK_A] -divide_by 2 [get_pins u_div2/Q]
create_generated_clock -name clk_a_div4 -source [get_pins u_div2/Q] -divide_by 2 [get_pins u_div4/Q]
create_generated_clock -name clk_a_div8 -source [get_pins u_div4/Q] -divide_by 2 [get_pins u_div8/Q]
set_clock_groups -asynchronous -group {clk_a clk_a_div2 clk_a_div4 clk_a_div8} -group clk_b

set_input_transition 0.05 [get_ports {CLK_A CLK_B RESET_B}]
set_input_delay 1.0 -clock clk_a [get_ports RESET_B]
set_load 0.01 [all_outputs]
