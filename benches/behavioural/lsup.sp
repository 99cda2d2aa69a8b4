.subckt lsup in out vdd vcc gnd
bo out gnd v = v(vcc)*0.5*(1 + tanh((v(in) - v(vdd)/2)/0.05))
.ends lsup
