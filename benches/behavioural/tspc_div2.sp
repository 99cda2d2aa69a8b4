.subckt tspc_div2 in out vdd gnd
bd din gnd v = v(in) - v(vdd)/2
aadc [din] [dclk] clkin
.model clkin adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1e-12 fall_delay=1e-12)
adiv dclk dout div2
.model div2 d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=30e-12 fall_delay=30e-12)
adac [dout] [q] qout
.model qout dac_bridge(out_low=0 out_high=1 t_rise=30e-12 t_fall=30e-12)
bo out gnd v = v(vdd)*v(q)
.ends tspc_div2
