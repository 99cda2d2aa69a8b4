.subckt cp up upb dn dnb vctrl hold icp0 icp1 ibcp ampin dump ampbias vdd gnd
.param icp=400u
bpump gnd vctrl i = (1 - v(hold)/1.2)*{icp}*(0.5*(1 + tanh((v(up) - 0.6)/0.05)) - 0.5*(1 + tanh((v(dn) - 0.6)/0.05)))
bhold vctrl gnd i = v(hold)/1.2*(v(vctrl) - 0.6)/1k
rib ibcp vdd 12k
rin ampin vctrl 1k
rbias ampbias gnd 60k
.ends cp
