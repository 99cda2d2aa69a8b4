.subckt divbuf inp inn outp outn vbn vcc gnd
cip inp gnd 10f
cin inn gnd 10f
bp op gnd v = v(vcc) - 0.2 + 0.2*tanh(v(inp,inn)/0.1)
bn on gnd v = v(vcc) - 0.2 - 0.2*tanh(v(inp,inn)/0.1)
rp op outp 50
rn on outn 50
.ends divbuf
