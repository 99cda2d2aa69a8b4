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
* Each tail collector has a small rppd in series that takes 0.1 V off the tail's Vce, which would
* otherwise sit at 1.6 V at the fast corner.
xrc3 ei ti gnd rppd w=10u l=0.77u  $ 27 Ohm, 0.1 V
xq3a ti vbt rei gnd npn13G2 Nx=1  $ eight units at 0.46 mA, as in every tail
xq3b ti vbt rei gnd npn13G2 Nx=1  $ unit of q3
xq3c ti vbt rei gnd npn13G2 Nx=1  $ unit of q3
xq3d ti vbt rei gnd npn13G2 Nx=1  $ unit of q3
xq3e ti vbt rei gnd npn13G2 Nx=1  $ unit of q3
xq3f ti vbt rei gnd npn13G2 Nx=1  $ unit of q3
xq3g ti vbt rei gnd npn13G2 Nx=1  $ unit of q3
xq3h ti vbt rei gnd npn13G2 Nx=1  $ unit of q3
xr3 rei gnd gnd rppd w=10u l=1.25u  $ 39 Ohm for 3.7 mA

* COUPLING INTO I
* I takes Q inverted and Q takes I as it is. The coupling pair lags the core pair, which gives the
* sequence with Q a quarter period after I the higher start-up gain, so that sign wins a start.
xq4a ip qp ci gnd npn13G2 Nx=1  $ two units, half the core current for a coupling ratio of 0.5
xq4b ip qp ci gnd npn13G2 Nx=1  $ unit of q4
xq5a in qn ci gnd npn13G2 Nx=1  $ two units, as q4
xq5b in qn ci gnd npn13G2 Nx=1  $ unit of q5
xrc6 ci tci gnd rppd w=5u l=0.77u  $ 54 Ohm, 0.1 V
xq6a tci vbt rci gnd npn13G2 Nx=1  $ four units at 0.46 mA, 0.9 mA boosted
xq6b tci vbt rci gnd npn13G2 Nx=1  $ unit of q6
xq6c tci vbt rci gnd npn13G2 Nx=1  $ unit of q6
xq6d tci vbt rci gnd npn13G2 Nx=1  $ unit of q6
xr6 rci gnd gnd rppd w=5u l=1.25u  $ 79 Ohm for 1.85 mA
xr7 rci rbi gnd rppd w=5u l=1.25u  $ second 79 Ohm, switched in by boost
xsb7 rbi boost gnd gnd sg13_hv_nmos w=100u l=0.45u ng=20 as=19.5p ad=19.5p ps=109u pd=109u  $ wide, so its Ron is small against 79 Ohm

* CORE Q
xq11a qp qn eq gnd npn13G2 Nx=1  $ four units, as q1
xq11b qp qn eq gnd npn13G2 Nx=1  $ unit of q11
xq11c qp qn eq gnd npn13G2 Nx=1  $ unit of q11
xq11d qp qn eq gnd npn13G2 Nx=1  $ unit of q11
xq12a qn qp eq gnd npn13G2 Nx=1  $ four units, as q1
xq12b qn qp eq gnd npn13G2 Nx=1  $ unit of q12
xq12c qn qp eq gnd npn13G2 Nx=1  $ unit of q12
xq12d qn qp eq gnd npn13G2 Nx=1  $ unit of q12
xrc13 eq tq gnd rppd w=10u l=0.77u  $ 27 Ohm, 0.1 V
xq13a tq vbt req gnd npn13G2 Nx=1  $ eight units, as q3
xq13b tq vbt req gnd npn13G2 Nx=1  $ unit of q13
xq13c tq vbt req gnd npn13G2 Nx=1  $ unit of q13
xq13d tq vbt req gnd npn13G2 Nx=1  $ unit of q13
xq13e tq vbt req gnd npn13G2 Nx=1  $ unit of q13
xq13f tq vbt req gnd npn13G2 Nx=1  $ unit of q13
xq13g tq vbt req gnd npn13G2 Nx=1  $ unit of q13
xq13h tq vbt req gnd npn13G2 Nx=1  $ unit of q13
xr13 req gnd gnd rppd w=10u l=1.25u  $ 39 Ohm for 3.7 mA

* COUPLING INTO Q
xq14a qp in cq gnd npn13G2 Nx=1  $ two units, as q4
xq14b qp in cq gnd npn13G2 Nx=1  $ unit of q14
xq15a qn ip cq gnd npn13G2 Nx=1  $ two units, as q4
xq15b qn ip cq gnd npn13G2 Nx=1  $ unit of q15
xrc16 cq tcq gnd rppd w=5u l=0.77u  $ 54 Ohm, 0.1 V
xq16a tcq vbt rcq gnd npn13G2 Nx=1  $ four units, as q6
xq16b tcq vbt rcq gnd npn13G2 Nx=1  $ unit of q16
xq16c tcq vbt rcq gnd npn13G2 Nx=1  $ unit of q16
xq16d tcq vbt rcq gnd npn13G2 Nx=1  $ unit of q16
xr16 rcq gnd gnd rppd w=5u l=1.25u  $ 79 Ohm for 1.85 mA
xr17 rcq rbq gnd rppd w=5u l=1.25u  $ second 79 Ohm, switched in by boost
xsb17 rbq boost gnd gnd sg13_hv_nmos w=100u l=0.45u ng=20 as=19.5p ad=19.5p ps=109u pd=109u  $ wide, so its Ron is small against 79 Ohm

.ends qvco
