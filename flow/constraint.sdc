# Trim and decode logic timing

create_clock -name cnt_clk -period 4.0 [get_ports cnt_clk]
create_clock -name ref_clk -period 25.0 [get_ports ref_clk]
create_clock -name sys_clk -period 10.0 [get_ports sys_clk]

# The tester, the ring and the microcontroller run from their own sources.
set_clock_groups -asynchronous -group {ref_clk} -group {cnt_clk} -group {sys_clk}

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Tester side
set_input_delay -clock ref_clk -max 5.0 [get_ports {start target[*]}]
set_input_delay -clock ref_clk -min 0.0 [get_ports {start target[*]}]
set_output_delay -clock ref_clk -max 5.0 [get_ports {code[*] count[*] done busy}]
set_output_delay -clock ref_clk -min 0.0 [get_ports {code[*] count[*] done busy}]

# Microcontroller side
set_input_delay -clock sys_clk -max 2.0 [get_ports read]
set_input_delay -clock sys_clk -min 0.0 [get_ports read]
set_output_delay -clock sys_clk -max 2.0 [get_ports {timestamp[*] extended[*] bubble}]
set_output_delay -clock sys_clk -min 0.0 [get_ports {timestamp[*] extended[*] bubble}]

# The capture is static from about 1 ns after its stop until the next stop, and a
# read comes 4 ns after the stop at the earliest. We time it as a sys_clk input
# that settles 3 ns before the read's edge, so the decoder keeps a real bound.
set_input_delay -clock sys_clk -max 7.0 [get_ports {q[*] d[*] a_cap[*] b_cap[*]}]
set_input_delay -clock sys_clk -min 0.0 [get_ports {q[*] d[*] a_cap[*] b_cap[*]}]

# Asynchronous pins. The reset must reach its synchronisers within a cnt_clk period,
# and the wrap pin its own within a sys_clk period.
set_max_delay 4.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports wrap]
set_false_path -hold -from [get_ports wrap]
