.subckt coil a b ct gnd

* HALF WINDINGS
la a ma 0.3n  $ 0.6 nH differential, no mutual term
ra ma ct 1.371  $ 2*pi*8G*0.3n/11, so Q = 11 at 8 GHz
lb b mb 0.3n  $ 0.6 nH differential
rb mb ct 1.371  $ Q = 11 at 8 GHz

* SUBSTRATE
csa a gnd 6f  $ winding to substrate, lumped at the ends
csb b gnd 6f  $ winding to substrate, lumped at the ends

.ends coil
