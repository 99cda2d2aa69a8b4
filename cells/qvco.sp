.subckt qvco ip in qp qn osc_en boost vbn vcc gnd

* ENABLE INVERTER
xpen en_b osc_en vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ drives one pull-down gate
xnen en_b osc_en gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ drives one pull-down gate

* TAIL BASE SWITCHES
xpass vbn osc_en vbt gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=4.35p ad=4.35p ps=26.2u pd=26.2u  $ tail base current at a few mV drop
xoff vbt en_b gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ empties 1 pF in a few ns
xcvbt vbt gnd cap_cmim w=26u l=26u  $ 1 pF keeps the tail bases quiet at twice the carrier
cwvbt vbt gnd 10f  $ about 100 um to the four tails

* CORE I
* Every bipolar device here is built from single-emitter units. The kit draws its 10% area mismatch
* once per instance whatever Nx is, so one Nx=4 device mismatches twice as much as four Nx=1 units,
* and the junction capacitance of the cores and the tail currents set the I/Q tank mismatch.
xq1a ip in ei gnd npn13G2 Nx=1  $ four single-emitter units, 1 mA each at the peak
xq1b ip in ei gnd npn13G2 Nx=1  $ unit of q1
xq1c ip in ei gnd npn13G2 Nx=1  $ unit of q1
xq1d ip in ei gnd npn13G2 Nx=1  $ unit of q1
xq2a in ip ei gnd npn13G2 Nx=1  $ four units, as q1
xq2b in ip ei gnd npn13G2 Nx=1  $ unit of q2
xq2c in ip ei gnd npn13G2 Nx=1  $ unit of q2
xq2d in ip ei gnd npn13G2 Nx=1  $ unit of q2
* The tails are npn13G2v, whose card allows 2.2 V of Vce. A tail needs no speed, and the core's emitter
* node rises by about 0.17 V in oscillation, which put npn13G2 tails over 1.6 V at fast.
xq3a ei vbt rei gnd npn13G2v Nx=1  $ eight units at 0.47 mA, as in every tail
xq3b ei vbt rei gnd npn13G2v Nx=1  $ unit of q3
xq3c ei vbt rei gnd npn13G2v Nx=1  $ unit of q3
xq3d ei vbt rei gnd npn13G2v Nx=1  $ unit of q3
xq3e ei vbt rei gnd npn13G2v Nx=1  $ unit of q3
xq3f ei vbt rei gnd npn13G2v Nx=1  $ unit of q3
xq3g ei vbt rei gnd npn13G2v Nx=1  $ unit of q3
xq3h ei vbt rei gnd npn13G2v Nx=1  $ unit of q3
xr3 rei gnd gnd rppd w=10u l=1.59u  $ 48 Ohm for 3.78 mA, longer than for npn13G2 for its lower Vbe

* COUPLING INTO I
* I takes Q inverted and Q takes I as it is. The coupling pair lags the core pair, which gives the
* sequence with Q a quarter period after I the higher start-up gain, so that sign wins a start.
xq4a ip qp ci gnd npn13G2 Nx=1  $ four units, the core current for a coupling ratio of 1
xq4b ip qp ci gnd npn13G2 Nx=1  $ unit of q4
xq4c ip qp ci gnd npn13G2 Nx=1  $ unit of q4
xq4d ip qp ci gnd npn13G2 Nx=1  $ unit of q4
xq5a in qn ci gnd npn13G2 Nx=1  $ four units, as q4
xq5b in qn ci gnd npn13G2 Nx=1  $ unit of q5
xq5c in qn ci gnd npn13G2 Nx=1  $ unit of q5
xq5d in qn ci gnd npn13G2 Nx=1  $ unit of q5
xq6a ci vbt rci gnd npn13G2v Nx=1  $ eight units at 0.47 mA, 0.6 mA boosted
xq6b ci vbt rci gnd npn13G2v Nx=1  $ unit of q6
xq6c ci vbt rci gnd npn13G2v Nx=1  $ unit of q6
xq6d ci vbt rci gnd npn13G2v Nx=1  $ unit of q6
xq6e ci vbt rci gnd npn13G2v Nx=1  $ unit of q6
xq6f ci vbt rci gnd npn13G2v Nx=1  $ unit of q6
xq6g ci vbt rci gnd npn13G2v Nx=1  $ unit of q6
xq6h ci vbt rci gnd npn13G2v Nx=1  $ unit of q6
xr6 rci gnd gnd rppd w=10u l=1.59u  $ 48 Ohm for 3.78 mA, as xr3
xr7 rci rbi gnd rppd w=5u l=3.3u  $ 190 Ohm, switched in by boost for about 4.8 mA
xsb7 rbi boost gnd gnd sg13_hv_nmos w=100u l=0.45u ng=20 as=19.5p ad=19.5p ps=109u pd=109u  $ wide, so its Ron is small against 116 Ohm

* CORE Q
xq11a qp qn eq gnd npn13G2 Nx=1  $ four units, as q1
xq11b qp qn eq gnd npn13G2 Nx=1  $ unit of q11
xq11c qp qn eq gnd npn13G2 Nx=1  $ unit of q11
xq11d qp qn eq gnd npn13G2 Nx=1  $ unit of q11
xq12a qn qp eq gnd npn13G2 Nx=1  $ four units, as q1
xq12b qn qp eq gnd npn13G2 Nx=1  $ unit of q12
xq12c qn qp eq gnd npn13G2 Nx=1  $ unit of q12
xq12d qn qp eq gnd npn13G2 Nx=1  $ unit of q12
xq13a eq vbt req gnd npn13G2v Nx=1  $ eight units, as q3
xq13b eq vbt req gnd npn13G2v Nx=1  $ unit of q13
xq13c eq vbt req gnd npn13G2v Nx=1  $ unit of q13
xq13d eq vbt req gnd npn13G2v Nx=1  $ unit of q13
xq13e eq vbt req gnd npn13G2v Nx=1  $ unit of q13
xq13f eq vbt req gnd npn13G2v Nx=1  $ unit of q13
xq13g eq vbt req gnd npn13G2v Nx=1  $ unit of q13
xq13h eq vbt req gnd npn13G2v Nx=1  $ unit of q13
xr13 req gnd gnd rppd w=10u l=1.59u  $ 48 Ohm, as xr3

* COUPLING INTO Q
xq14a qp in cq gnd npn13G2 Nx=1  $ four units, as q4
xq14b qp in cq gnd npn13G2 Nx=1  $ unit of q14
xq14c qp in cq gnd npn13G2 Nx=1  $ unit of q14
xq14d qp in cq gnd npn13G2 Nx=1  $ unit of q14
xq15a qn ip cq gnd npn13G2 Nx=1  $ four units, as q4
xq15b qn ip cq gnd npn13G2 Nx=1  $ unit of q15
xq15c qn ip cq gnd npn13G2 Nx=1  $ unit of q15
xq15d qn ip cq gnd npn13G2 Nx=1  $ unit of q15
xq16a cq vbt rcq gnd npn13G2v Nx=1  $ eight units, as q6
xq16b cq vbt rcq gnd npn13G2v Nx=1  $ unit of q16
xq16c cq vbt rcq gnd npn13G2v Nx=1  $ unit of q16
xq16d cq vbt rcq gnd npn13G2v Nx=1  $ unit of q16
xq16e cq vbt rcq gnd npn13G2v Nx=1  $ unit of q16
xq16f cq vbt rcq gnd npn13G2v Nx=1  $ unit of q16
xq16g cq vbt rcq gnd npn13G2v Nx=1  $ unit of q16
xq16h cq vbt rcq gnd npn13G2v Nx=1  $ unit of q16
xr16 rcq gnd gnd rppd w=10u l=1.59u  $ 48 Ohm, as xr6
xr17 rcq rbq gnd rppd w=5u l=3.3u  $ 190 Ohm, as xr7
xsb17 rbq boost gnd gnd sg13_hv_nmos w=100u l=0.45u ng=20 as=19.5p ad=19.5p ps=109u pd=109u  $ wide, so its Ron is small against 116 Ohm

.ends qvco
