current_design herqua_logic

# CLOCKS

# clk is ref/2, so the highest reference of 256.25 MHz sets its period, and fb_half is held to the same bound.
# The host's reg_clk is taken as 100 MHz, since no host frequency is specified.
set clk_period 7.805
set fb_half_period $clk_period
set reg_clk_period 10.0

create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name fb_half -period $fb_half_period [get_ports fb_half]
create_clock -name reg_clk -period $reg_clk_period [get_ports reg_clk]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORTS

# The budgets count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set at_clk [at_mean_arrival clk]
set at_reg_clk [at_mean_arrival reg_clk]

# Host register port, launched and captured on the rising edge of reg_clk
set host_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay {*}$at_reg_clk -max 3.0 $host_inputs
set_input_delay {*}$at_reg_clk -min 0.0 $host_inputs
set_output_delay {*}$at_reg_clk -max 3.0 [get_ports {reg_rdata[*]}]
set_output_delay {*}$at_reg_clk -min 0.0 [get_ports {reg_rdata[*]}]

# Controls to the analog blocks and status flags
set analog_outputs [get_ports {locked cal_error quad_error band[*] osc_en boost pd hold icp_scale[*]}]
set_output_delay {*}$at_clk -max 2.0 $analog_outputs
set_output_delay {*}$at_clk -min 0.0 $analog_outputs

# Asynchronous inputs. qsign and phase_ok enter two-flop synchronisers, and rst_n is released through a
# synchroniser in clk and reg_clk and reaches the fb_half flops while their gate is closed.
set async_inputs [get_ports {rst_n qsign phase_ok}]
set_input_delay -clock clk 0.0 $async_inputs

# CROSSINGS

# Every crossing goes through a two-flop synchroniser or a handshake whose data is held still while it is read.
# Each such path is bounded to one clk period and has no hold check, so a bus settles within one cycle of its capture clock.
set_max_delay $clk_period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
foreach launch {clk fb_half reg_clk} {
    foreach capture {clk fb_half reg_clk} {
        if {$launch eq $capture} continue
        set_max_delay $clk_period -ignore_clock_latency -from [get_clocks $launch] -to [get_clocks $capture]
        set_false_path -hold -from [get_clocks $launch] -to [get_clocks $capture]
    }
}
