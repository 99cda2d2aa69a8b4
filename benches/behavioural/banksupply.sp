.subckt banksupply out vbn pd vcc gnd
bscale scaled gnd v = 0.82*v(vcc)*(1 - v(pd)/2.5)
rfilter scaled held 400k
cfilter held gnd 10p
bout driven gnd v = v(held)
rout driven out 100
cout out gnd 100p
.ends banksupply
