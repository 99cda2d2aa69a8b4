.subckt qsign clkp clkn dp dn q vbn vcc vdd gnd
cclk clkp clkn 5f
cd dp dn 5f
rq q gnd 1meg
.ends qsign
