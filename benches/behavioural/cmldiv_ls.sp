.subckt cmldiv_ls inp inn out vbn vcc vdd gnd
bd din gnd v = v(inp,inn)
aadc [din] [dclk] clkin
.model clkin adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1e-12 fall_delay=1e-12)
aff dout_b dclk zero zero dout dout_b tff
.model tff d_dff(clk_delay=20e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
azero zero pull0
.model pull0 d_pulldown(load=0)
adac [dout] [q] qout
.model qout dac_bridge(out_low=0 out_high=1 t_rise=30e-12 t_fall=30e-12)
bo out gnd v = v(vdd)*v(q)
.ends cmldiv_ls
