.subckt pfd ref div hold up upb dn dnb phase_ok vdd gnd
br rin gnd v = v(ref) - v(vdd)/2
bv vin gnd v = v(div) - v(vdd)/2
bh hin gnd v = v(hold) - v(vdd)/2
aadc [rin vin hin] [dref ddiv dhold] clkin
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
ainv dhold dholdb inv1
.model inv1 d_inverter(rise_delay=1e-12 fall_delay=1e-12)
agup [dup dholdb] dupg and1
agdn [ddn dholdb] ddng and1
.model and1 d_and(rise_delay=1e-12 fall_delay=1e-12)
aiup dupg dupgb inv1
aidn ddng ddngb inv1
adac [dupg dupgb ddng ddngb] [up upb dn dnb] qout
.model qout dac_bridge(out_low=0 out_high=1.2 t_rise=20e-12 t_fall=20e-12)
bok phase_ok gnd v = v(vdd)
.ends pfd
