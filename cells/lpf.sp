.subckt lpf vctrl gnd

* ZERO
xr1 vctrl zero gnd rppd w=2u l=62.4u b=0              $ 8.1 kOhm, 2 um wide for matching and noise
xc1a zero gnd cap_cmim w=59u l=59.1u                  $ C1 is three 5.23 pF plates, 15.7 pF in all
xc1b zero gnd cap_cmim w=59u l=59.1u
xc1c zero gnd cap_cmim w=59u l=59.1u
cwzero zero gnd 15f                                   $ 150 um strap between R1 and the plates

* RIPPLE POLE
* C2 holds 1.04 pF less the 0.82 pF that both banks put on vctrl at vmid (bank_ac at tt).
xc2 vctrl gnd cap_cmim w=12.2u l=12.2u                $ 0.22 pF

.ends lpf
