current_design lna_ctrl

# 52 MHz, the fastest reference clock
set clk_period 19.23
set clk_io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]

# Port budgets count from the registers' mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# settle is quasi-static, but it is timed as an ordinary input because it meets at 52 MHz with no exception to prove
set_input_delay [expr {$clk_period * $clk_io_pct}] {*}$outside [get_ports settle*]
set_output_delay [expr {$clk_period * $clk_io_pct}] {*}$outside [all_outputs]

# The analog core's control gates and the route to them
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {rst_n gain_step settle*}]

# gain_step and rst_n are asynchronous and reach only the two-stage synchronisers. Any delay is safe for a
# single bit, so the bound of one period only keeps their routes short, and they get no hold or removal check.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports {gain_step rst_n}]
set_false_path -hold -from [get_ports {gain_step rst_n}]
