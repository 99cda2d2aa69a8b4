.subckt opamp inp inn out ibias vdd gnd
eamp op gnd inp inn 1000
rout op out 1k
rbias ibias vdd 60k
.ends opamp
