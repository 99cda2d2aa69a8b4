.subckt coil a b ct gnd

* HALF WINDINGS
la a ma 0.32n  $ 0.64 nH differential, no mutual term, for the band centre at a coupling ratio of 1
ra ma ct 1.462  $ 2*pi*8G*0.32n/11, so Q = 11 at 8 GHz
lb b mb 0.32n  $ 0.64 nH differential
rb mb ct 1.462  $ Q = 11 at 8 GHz

* SUBSTRATE
csa a gnd 6f  $ winding to substrate, lumped at the ends
csb b gnd 6f  $ winding to substrate, lumped at the ends

.ends coil
