.subckt banksupply out vbn pd vcc gnd

* FILTERED REFERENCE
xrra vcc ref gnd rppd w=0.5u l=1099u  $ 571 kOhm, 1.3 uA
xrrb ref gnd gnd rppd w=0.5u l=2564u  $ 1.33 MOhm, ref at 0.7 vcc keeps the tail npn out of saturation
xcref gnd ref gnd gnd sg13_hv_nmos w=229u l=10u ng=23 as=68.7p ad=68.7p ps=504u pd=504u  $ 10 pF gate in inversion, 40 kHz with 400 kOhm

* REFERENCE PRECHARGE
* The filter takes about 17 us to settle after a supply ramp. While pd is high, as it is through reset, a divider
* of the same ratio and 20 times less resistance holds ref, so ref is settled when pd is released.
xrpa vcc pre gnd rppd w=0.5u l=56u  $ 28.6 kOhm
xrpb pre pfoot gnd rppd w=0.5u l=131u  $ 66.7 kOhm, 26 uA in power-down only
xmpfoot pfoot pd gnd gnd sg13_hv_nmos w=20u l=0.45u ng=2 as=4.35p ad=2.9p ps=26.2u pd=12.5u  $ 0.2% of xrpb
xmpre ref pdb pre vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ 0.2 us with xcref through the divider

* FEEDBACK DIVIDER
xrfa out fb gnd rppd w=0.5u l=112.5u  $ 58.5 kOhm
xcff out fb cap_cmim w=36.5u l=36.5u  $ 2 pF cancels the divider's pole on the pair's gate
xrfb fb gnd gnd rppd w=0.5u l=657u  $ 342 kOhm, out at 0.82 vcc leaves 0.43 V for xrs and xmpass at slow

* ERROR AMPLIFIER
xqt tail vbn et gnd npn13G2 Nx=2  $ 56 uA tail, slews xcg at 4 V/us after pd release
xret et gnd gnd rppd w=0.5u l=8u  $ 4.2 kOhm
xmn1 d1 fb tail gnd sg13_hv_nmos w=80u l=2u ng=8 as=16.5p ad=15p ps=92.4u pd=80u  $ moderate inversion, sets the 5 to 6 MHz crossover with xrz
xmn2 g ref tail gnd sg13_hv_nmos w=80u l=2u ng=8 as=16.5p ad=15p ps=92.4u pd=80u  $ matched to xmn1
xmp1 d1 d1 vcc vcc sg13_hv_pmos w=80u l=2u ng=8 as=16.5p ad=15p ps=92.4u pd=80u  $ under 1 V of Vsg at 125 C, so the pair keeps its drain headroom
xmp2 g d1 vcc vcc sg13_hv_pmos w=80u l=2u ng=8 as=16.5p ad=15p ps=92.4u pd=80u  $ matched to xmp1, so d1 and g sit alike and the offset is under 1 mV

* COMPENSATION
* xcg returns to vcc, so above the crossover the pass gate follows vcc and xmpass stays a current source.
xrz g cz gnd rppd w=0.5u l=21.2u  $ 11 kOhm, zero at 1.2 MHz ahead of the output pole
xcg vcc cz vcc vcc sg13_hv_pmos w=295u l=10u ng=30 as=88.5p ad=88.5p ps=649u pd=649u  $ 12 pF gate in inversion

* PASS DEVICE
xrs vcc s gnd rppd w=10u l=9.6u  $ 250 Ohm, 0.1 V halves the pass gain and doubles its output resistance
xmpass out g s vcc sg13_hv_pmos w=300u l=0.5u ng=12 as=45p ad=45p ps=330u pd=330u  $ 420 uA for both ladders at 0.2 V of saturation voltage

* OUTPUT CAPACITANCE
* The tank's common mode rides on vcc and drives about 0.4 mA/V into the ladders through the varactor gates at
* 20 MHz. The pins must stay under 100 Ohm there, or that current moves every tap.
xcout gnd out gnd gnd sg13_hv_nmos w=2290u l=10u ng=229 as=687p ad=687p ps=5040u pd=5040u  $ 100 pF gate in inversion
xcoutm out gnd cap_cmim w=150u l=150u  $ 34 pF stacked over xcout

* POWER-DOWN
xmpinv pdb pd vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ minimum hv devices, static logic
xmninv pdb pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpoff g pdb vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ holds the pass device off while vbn is down

.ends banksupply
