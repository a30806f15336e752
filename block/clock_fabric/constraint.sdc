# clock_fabric: two unrelated clocks, each through its own chain of pt_ck12 clock cells, and
# clock A divided by 2, 4 and 8
create_clock -name clk_a -period 5.0 [get_ports CLK_A]
create_clock -name clk_b -period 6.18 [get_ports CLK_B]
create_generated_clock -name clk_a_div2 -source [get_ports CLK_A] -divide_by 2 [get_pins u_div2/Q]
create_generated_clock -name clk_a_div4 -source [get_pins u_div2/Q] -divide_by 2 [get_pins u_div4/Q]
create_generated_clock -name clk_a_div8 -source [get_pins u_div4/Q] -divide_by 2 [get_pins u_div8/Q]
# The mux passes one clock at a time: its output carries each source clock as a generated
# clock, and the two never stand on GCLK together.
create_generated_clock -name clk_mux_a -source [get_pins u_mux/CLK0] -master_clock clk_a -combinational [get_pins u_mux/GCLK]
create_generated_clock -name clk_mux_b -source [get_pins u_mux/CLK1] -master_clock clk_b -combinational -add [get_pins u_mux/GCLK]
set_clock_groups -physically_exclusive -group clk_mux_a -group clk_mux_b
set_clock_groups -asynchronous -group {clk_a clk_a_div2 clk_a_div4 clk_a_div8 clk_mux_a} -group {clk_b clk_mux_b}

set_input_transition 0.05 [get_ports {CLK_A CLK_B RESET_B SEL}]
set_input_delay 1.0 -clock clk_a [get_ports RESET_B]
# SEL is asynchronous to both clocks: the mux samples it with each clock's own flop
set_false_path -from [get_ports SEL]
set_load 0.01 [all_outputs]
