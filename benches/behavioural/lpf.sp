.subckt lpf vctrl gnd
r1 vctrl zero 8.1k
c1 zero gnd 15.7p
c2 vctrl gnd 0.59p
.ends lpf
