.subckt cp up upb dn dnb vctrl hold icp0 icp1 ibcp ampin dump ampbias rep nbias rbbias vdd gnd
.param icp=400u
bpump gnd vctrl i = (1 - v(hold)/1.2)*{icp}*(0.5*(1 + tanh((v(up) - 0.6)/0.05)) - 0.5*(1 + tanh((v(dn) - 0.6)/0.05)))
bhold vctrl gnd i = v(hold)/1.2*(v(vctrl) - 0.6)/1k
rib ibcp vdd 12k
rin ampin vctrl 1k
rbias ampbias gnd 60k
rrep rep vctrl 1k
rnbias nbias gnd 12k
rrbbias rbbias gnd 240k
.ends cp
