.subckt iref vbn ibcp pd vcc vdd gnd
bvbn vbn gnd v = 0.95*(1 - v(pd)/2.5)
bib ibcp gnd i = 50u*(1 - v(pd)/2.5)
.ends iref
