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
xq1 ip in ei gnd npn13G2 Nx=4  $ 4 mA peak, 1 mA an emitter
xq2 in ip ei gnd npn13G2 Nx=4  $ 4 mA peak, 1 mA an emitter
* Each tail collector has a small rppd in series that takes 0.1 V off the tail's Vce, which would
* otherwise sit at 1.6 V at the fast corner.
xrc3 ei ti gnd rppd w=10u l=0.77u  $ 27 Ohm, 0.1 V
xq3 ti vbt rei gnd npn13G2 Nx=8  $ 0.5 mA an emitter, as in every tail
xr3 rei gnd gnd rppd w=10u l=1.25u  $ 39 Ohm for 3.7 mA

* COUPLING INTO I
* I takes Q inverted and Q takes I as it is. The coupling pair lags the core pair, which gives the
* sequence with Q a quarter period after I the higher start-up gain, so that sign wins a start.
xq4 ip qp ci gnd npn13G2 Nx=2  $ half the core current, m = 0.5
xq5 in qn ci gnd npn13G2 Nx=2  $ half the core current, m = 0.5
xrc6 ci tci gnd rppd w=5u l=0.77u  $ 54 Ohm, 0.1 V
xq6 tci vbt rci gnd npn13G2 Nx=4  $ 0.5 mA an emitter, 0.9 mA boosted
xr6 rci gnd gnd rppd w=5u l=1.25u  $ 79 Ohm for 1.85 mA
xr7 rci rbi gnd rppd w=5u l=1.25u  $ second 79 Ohm, switched in by boost
xsb7 rbi boost gnd gnd sg13_hv_nmos w=100u l=0.45u ng=20 as=19.5p ad=19.5p ps=109u pd=109u  $ wide, so its Ron is small against 79 Ohm

* CORE Q
xq11 qp qn eq gnd npn13G2 Nx=4  $ 4 mA peak, 1 mA an emitter
xq12 qn qp eq gnd npn13G2 Nx=4  $ 4 mA peak, 1 mA an emitter
xrc13 eq tq gnd rppd w=10u l=0.77u  $ 27 Ohm, 0.1 V
xq13 tq vbt req gnd npn13G2 Nx=8  $ 0.5 mA an emitter
xr13 req gnd gnd rppd w=10u l=1.25u  $ 39 Ohm for 3.7 mA

* COUPLING INTO Q
xq14 qp in cq gnd npn13G2 Nx=2  $ half the core current, m = 0.5
xq15 qn ip cq gnd npn13G2 Nx=2  $ half the core current, m = 0.5
xrc16 cq tcq gnd rppd w=5u l=0.77u  $ 54 Ohm, 0.1 V
xq16 tcq vbt rcq gnd npn13G2 Nx=4  $ 0.5 mA an emitter, 0.9 mA boosted
xr16 rcq gnd gnd rppd w=5u l=1.25u  $ 79 Ohm for 1.85 mA
xr17 rcq rbq gnd rppd w=5u l=1.25u  $ second 79 Ohm, switched in by boost
xsb17 rbq boost gnd gnd sg13_hv_nmos w=100u l=0.45u ng=20 as=19.5p ad=19.5p ps=109u pd=109u  $ wide, so its Ron is small against 79 Ohm

.ends qvco
