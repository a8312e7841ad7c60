current_design edeclk_logic

# CLOCKS
set reference_period 2500
# fb at 1.99 GHz, band 0 at ff at the window top at ratio 4
set fb_period 500

create_clock -name ref_clk -period $reference_period [get_ports ref_clk]
create_clock -name fb -period $fb_period [get_ports fb]

# DERATES
# Sign-off times every cell and net 5% early and late, and the flow repairs against the same.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set port_budget [expr {0.3 * $reference_period}]
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]

set_input_delay -max $port_budget -clock ref_clk $apb_inputs
set_input_delay -min 0 -clock ref_clk $apb_inputs
set_output_delay -max $port_budget -clock ref_clk [all_outputs]
set_output_delay -min 0 -clock ref_clk [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# ASYNCHRONOUS INPUTS AND CROSSINGS
# rst_n asserts at once and is released through reset_sync, so it needs only a bound, and no hold check.
set_input_delay -max $port_budget -clock ref_clk [get_ports rst_n]
set_max_delay -ignore_clock_latency $reference_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The Gray count reaches the falling reference edge at any phase of fb. Each bit's delay stays under one fb
# period, so the two flip-flops never see more than one bit in flight. Hold has no meaning across it.
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks fb] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]

# The synchronised reset releases the fb counter at any phase of fb. On the first fb edge only the least
# binary bit changes, so a late release shifts the count by one, and every window reads a difference of counts.
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks ref_clk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb]
