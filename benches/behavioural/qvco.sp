.subckt qvco ip in qp qn osc_en boost vbn vcc gnd
.param itail=4m icouple=2m vt2=0.052
bip ip gnd i = v(osc_en)/2.5*({itail}/2*(1 - tanh(v(ip,in)/{vt2})) + {icouple}/2*(1 + tanh(v(qp,qn)/{vt2})))
bin in gnd i = v(osc_en)/2.5*({itail}/2*(1 + tanh(v(ip,in)/{vt2})) + {icouple}/2*(1 - tanh(v(qp,qn)/{vt2})))
bqp qp gnd i = v(osc_en)/2.5*({itail}/2*(1 - tanh(v(qp,qn)/{vt2})) + {icouple}/2*(1 - tanh(v(ip,in)/{vt2})))
bqn qn gnd i = v(osc_en)/2.5*({itail}/2*(1 + tanh(v(qp,qn)/{vt2})) + {icouple}/2*(1 + tanh(v(ip,in)/{vt2})))
rb vbn gnd 100k
.ends qvco
