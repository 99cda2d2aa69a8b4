.subckt lpf vctrl gnd

* ZERO
xr1 vctrl zero gnd rppd w=2u l=62.4u b=0              $ 8.1 kOhm, 2 um wide for matching and noise
xc1a zero gnd cap_cmim w=59u l=59.1u                  $ C1 is three 5.23 pF plates, 15.7 pF in all
xc1b zero gnd cap_cmim w=59u l=59.1u
xc1c zero gnd cap_cmim w=59u l=59.1u
cwzero zero gnd 15f                                   $ 150 um strap between R1 and the plates

* RIPPLE POLE
* The two extracted banks put 1.05 to 1.12 pF on vctrl at vmid, which is the whole of C2, so the filter has no
* C2 plate of its own.

.ends lpf
