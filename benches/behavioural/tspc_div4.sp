.subckt tspc_div4 in out vdd gnd
bd din gnd v = v(in) - v(vdd)/2
aadc [din] [dclk] clkin
.model clkin adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1e-12 fall_delay=1e-12)
adiv dclk dout div4
.model div4 d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=30e-12 fall_delay=30e-12)
adac [dout] [q] qout
.model qout dac_bridge(out_low=0 out_high=1 t_rise=30e-12 t_fall=30e-12)
bo out gnd v = v(vdd)*v(q)
.ends tspc_div4
