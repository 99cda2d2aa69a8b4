.subckt bank p n vctrl b0 b1 b2 b3 vcc gnd
.param cmax=2.5p cfix=1.33p cstep=0.028p cvar=0.062p
.func ceff() {{cfix} + {cstep}*(v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3))/2.5 - {cvar}*(v(vctrl) - 0.6)/0.5}
cp p mp {cmax}
cn n mn {cmax}
bmp mp gnd v = v(p)*(1 - ceff()/{cmax})
bmn mn gnd v = v(n)*(1 - ceff()/{cmax})
cv vctrl gnd 0.45p
.ends bank
