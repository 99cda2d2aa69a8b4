.subckt pfd ref div up upb dn dnb phase_ok vdd gnd
br rin gnd v = v(ref) - v(vdd)/2
bv vin gnd v = v(div) - v(vdd)/2
aadc [rin vin] [dref ddiv] clkin
.model clkin adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1e-12 fall_delay=1e-12)
aup one dref zero drst dup dupb ff
adn one ddiv zero drst ddn ddnb ff
.model ff d_dff(clk_delay=20e-12 set_delay=1e-12 reset_delay=20e-12 rise_delay=1e-12 fall_delay=1e-12)
aand [dup ddn] drst and150
.model and150 d_and(rise_delay=150e-12 fall_delay=20e-12)
aone one pull1
.model pull1 d_pullup(load=0)
azero zero pull0
.model pull0 d_pulldown(load=0)
adac [dup dupb ddn ddnb] [up upb dn dnb] qout
.model qout dac_bridge(out_low=0 out_high=1.2 t_rise=20e-12 t_fall=20e-12)
bok phase_ok gnd v = v(vdd)
.ends pfd
