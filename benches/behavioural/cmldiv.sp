.subckt cmldiv inp inn outp outn vbn vcc gnd
bd din gnd v = v(inp,inn)
aadc [din] [dclk] clkin
.model clkin adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1e-12 fall_delay=1e-12)
aff dout_b dclk zero zero dout dout_b tff
.model tff d_dff(clk_delay=5e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
azero zero pull0
.model pull0 d_pulldown(load=0)
adac [dout] [q] qout
.model qout dac_bridge(out_low=-1 out_high=1 t_rise=15e-12 t_fall=15e-12)
bp outp gnd v = v(vcc) - 0.2 + 0.2*v(q)
bn outn gnd v = v(vcc) - 0.2 - 0.2*v(q)
.ends cmldiv
