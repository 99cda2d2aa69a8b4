.subckt rbamp inp inn out ibias vdd gnd
rin inp inn 1e9
rout out gnd 1e9
rbias ibias vdd 240k
.ends rbamp
