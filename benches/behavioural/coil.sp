.subckt coil a b ct gnd
la a ct 0.25n
lb ct b 0.25n
ra a ct 138
rb ct b 138
.ends coil
