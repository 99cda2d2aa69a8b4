.subckt bank p n vctrl b0 b1 b2 b3 vcc gnd

* FIXED CAPACITANCE
xcfixp p n cap_cmim w=11.22u l=11.22u  $ half of 395 fF, which with the drawn wiring's 63 fF places band 0 with the 0.6 nH coil
xcfixn n p cap_cmim w=11.22u l=11.22u  $ drawn the other way round, so each port has one top and one bottom plate

* SWITCHED CAPACITORS
* Each plate's far side carries about 9 fF of wiring to ground in the drawn bank besides the switch, which
* shrinks an off slice's step, so the capacitors are sized up from binary to keep the steps equal.
* An off switch has its drain and source pulled to the supply pin (0.82 vcc from banksupply) through the
* inverted bit, so its junctions stay reverse biased while the tank swings. An on switch sits at 0 V with its
* gate at vcc.
xcp0 p sp0 cap_cmim w=5.08u l=5.08u  $ 39 fF a side, weight 1
xcn0 n sn0 cap_cmim w=5.08u l=5.08u  $ 39 fF a side, weight 1
xsw0 sp0 b0 sn0 gnd sg13_hv_nmos w=16u l=0.45u ng=4 as=3.48p ad=3.48p ps=21.2u pd=21.2u  $ Ron against off capacitance, scaled with weight
xrp0 sp0 bb0 gnd rppd w=0.5u l=19.2u  $ 10 kOhm bias, light on the tank
xrn0 sn0 bb0 gnd rppd w=0.5u l=19.2u  $ 10 kOhm bias
xip0 bb0 b0 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ static bias only
xin0 bb0 b0 gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ static bias only

xcp1 p sp1 cap_cmim w=6.95u l=6.95u  $ 72 fF, weight 2
xcn1 n sn1 cap_cmim w=6.95u l=6.95u  $ 72 fF, weight 2
xsw1 sp1 b1 sn1 gnd sg13_hv_nmos w=32u l=0.45u ng=8 as=6.52p ad=6.52p ps=37.9u pd=37.9u  $ weight 2
xrp1 sp1 bb1 gnd rppd w=0.5u l=19.2u  $ 10 kOhm bias
xrn1 sn1 bb1 gnd rppd w=0.5u l=19.2u  $ 10 kOhm bias
xip1 bb1 b1 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ static bias only
xin1 bb1 b1 gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ static bias only

xcp2 p sp2 cap_cmim w=9.6u l=9.6u  $ 138 fF, weight 4
xcn2 n sn2 cap_cmim w=9.6u l=9.6u  $ 138 fF, weight 4
xsw2 sp2 b2 sn2 gnd sg13_hv_nmos w=64u l=0.45u ng=16 as=12.6p ad=12.6p ps=71.5u pd=71.5u  $ weight 4
xrp2 sp2 bb2 gnd rppd w=0.5u l=19.2u  $ 10 kOhm bias
xrn2 sn2 bb2 gnd rppd w=0.5u l=19.2u  $ 10 kOhm bias
xip2 bb2 b2 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ static bias only
xin2 bb2 b2 gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ static bias only

xcp3 p sp3 cap_cmim w=13.65u l=13.65u  $ 280 fF, weight 8
xcn3 n sn3 cap_cmim w=13.65u l=13.65u  $ 280 fF, weight 8
xsw3 sp3 b3 sn3 gnd sg13_hv_nmos w=128u l=0.45u ng=32 as=24.8p ad=24.8p ps=138u pd=138u  $ weight 8
xrp3 sp3 bb3 gnd rppd w=0.5u l=19.2u  $ 10 kOhm bias
xrn3 sn3 bb3 gnd rppd w=0.5u l=19.2u  $ 10 kOhm bias
xip3 bb3 b3 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ static bias only
xin3 bb3 b3 gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ static bias only

* GATE BIAS LADDER
* Six taps 0.19 V apart. Each slice's C-V step is about 0.35 V wide in vctrl, so steps 0.19 V apart
* sum to a nearly straight C(vctrl), and the outer taps reach past the window by enough that it stays
* straight when vcc moves the taps by 5% at slow and fast. Closer taps (0.15 V) keep the peak at mid-window.
xrl0 vcc tap6 gnd rppd w=0.5u l=1.17u  $ 200 uA ladder from the 0.82 vcc of banksupply, tap6 at 1.90 V
xrl1 tap6 tap5 gnd rppd w=0.5u l=1.83u  $ 0.19 V step, tap5 at 1.71 V
xrl2 tap5 tap4 gnd rppd w=0.5u l=1.83u  $ tap4 at 1.52 V
xrl3 tap4 tap3 gnd rppd w=0.5u l=1.83u  $ tap3 at 1.33 V
xrl4 tap3 tap2 gnd rppd w=0.5u l=1.83u  $ tap2 at 1.14 V
xrl5 tap2 tap1 gnd rppd w=0.5u l=1.83u  $ tap1 at 0.95 V
xrl6 tap1 gnd gnd rppd w=0.5u l=9.09u  $ low end of the ladder
xct1 tap1 gnd cap_cmim w=26u l=26u  $ 1 pF holds the tap against vctrl steps
xct2 tap2 gnd cap_cmim w=26u l=26u  $ 1 pF
xct3 tap3 gnd cap_cmim w=26u l=26u  $ 1 pF
xct4 tap4 gnd cap_cmim w=26u l=26u  $ 1 pF
xct5 tap5 gnd cap_cmim w=26u l=26u  $ 1 pF
xct6 tap6 gnd cap_cmim w=26u l=26u  $ 1 pF

* VARACTOR SLICES
* vctrl drives source and drain directly. The 3 kOhm gate feeds keep each slice's pole at vctrl
* above 700 MHz. The four inner slices are equal; the two outer ones are 1.2 times wider, because
* their steps have a neighbour on one side only.
xccp1 p gp1 cap_cmim w=18.3u l=18.3u  $ 500 fF, several times the varactor
xvp1 vctrl gp1 vctrl gnd sg13_hv_nmos w=15.3u l=0.7u ng=4 as=3.24p ad=3.24p ps=19.4u pd=19.4u  $ outer slice, mostly off in the window, holds Kvco at its bottom end
xrgp1 gp1 tap1 gnd rppd w=0.5u l=5.5u  $ 3 kOhm gate feed
xccn1 n gn1 cap_cmim w=18.3u l=18.3u  $ 500 fF
xvn1 vctrl gn1 vctrl gnd sg13_hv_nmos w=15.3u l=0.7u ng=4 as=3.24p ad=3.24p ps=19.4u pd=19.4u  $ as on p
xrgn1 gn1 tap1 gnd rppd w=0.5u l=5.5u  $ 3 kOhm gate feed

xccp2 p gp2 cap_cmim w=18.3u l=18.3u  $ 500 fF
xvp2 vctrl gp2 vctrl gnd sg13_hv_nmos w=12.7u l=0.7u ng=3 as=2.69p ad=2.69p ps=16.1u pd=16.1u  $ inner slice, 0.64 of the old 20 um so that Kvco at vmid stays near 440 MHz/V
xrgp2 gp2 tap2 gnd rppd w=0.5u l=5.5u  $ 3 kOhm gate feed
xccn2 n gn2 cap_cmim w=18.3u l=18.3u  $ 500 fF
xvn2 vctrl gn2 vctrl gnd sg13_hv_nmos w=12.7u l=0.7u ng=3 as=2.69p ad=2.69p ps=16.1u pd=16.1u  $ as on p
xrgn2 gn2 tap2 gnd rppd w=0.5u l=5.5u  $ 3 kOhm gate feed

xccp3 p gp3 cap_cmim w=18.3u l=18.3u  $ 500 fF
xvp3 vctrl gp3 vctrl gnd sg13_hv_nmos w=12.7u l=0.7u ng=3 as=2.69p ad=2.69p ps=16.1u pd=16.1u  $ inner slice
xrgp3 gp3 tap3 gnd rppd w=0.5u l=5.5u  $ 3 kOhm gate feed
xccn3 n gn3 cap_cmim w=18.3u l=18.3u  $ 500 fF
xvn3 vctrl gn3 vctrl gnd sg13_hv_nmos w=12.7u l=0.7u ng=3 as=2.69p ad=2.69p ps=16.1u pd=16.1u  $ as on p
xrgn3 gn3 tap3 gnd rppd w=0.5u l=5.5u  $ 3 kOhm gate feed

xccp4 p gp4 cap_cmim w=18.3u l=18.3u  $ 500 fF
xvp4 vctrl gp4 vctrl gnd sg13_hv_nmos w=12.7u l=0.7u ng=3 as=2.69p ad=2.69p ps=16.1u pd=16.1u  $ inner slice
xrgp4 gp4 tap4 gnd rppd w=0.5u l=5.5u  $ 3 kOhm gate feed
xccn4 n gn4 cap_cmim w=18.3u l=18.3u  $ 500 fF
xvn4 vctrl gn4 vctrl gnd sg13_hv_nmos w=12.7u l=0.7u ng=3 as=2.69p ad=2.69p ps=16.1u pd=16.1u  $ as on p
xrgn4 gn4 tap4 gnd rppd w=0.5u l=5.5u  $ 3 kOhm gate feed

xccp5 p gp5 cap_cmim w=18.3u l=18.3u  $ 500 fF
xvp5 vctrl gp5 vctrl gnd sg13_hv_nmos w=12.7u l=0.7u ng=3 as=2.69p ad=2.69p ps=16.1u pd=16.1u  $ inner slice
xrgp5 gp5 tap5 gnd rppd w=0.5u l=5.5u  $ 3 kOhm gate feed
xccn5 n gn5 cap_cmim w=18.3u l=18.3u  $ 500 fF
xvn5 vctrl gn5 vctrl gnd sg13_hv_nmos w=12.7u l=0.7u ng=3 as=2.69p ad=2.69p ps=16.1u pd=16.1u  $ as on p
xrgn5 gn5 tap5 gnd rppd w=0.5u l=5.5u  $ 3 kOhm gate feed

xccp6 p gp6 cap_cmim w=18.3u l=18.3u  $ 500 fF
xvp6 vctrl gp6 vctrl gnd sg13_hv_nmos w=15.3u l=0.7u ng=4 as=3.24p ad=3.24p ps=19.4u pd=19.4u  $ outer slice, mostly on in the window, holds Kvco at its top end
xrgp6 gp6 tap6 gnd rppd w=0.5u l=5.5u  $ 3 kOhm gate feed
xccn6 n gn6 cap_cmim w=18.3u l=18.3u  $ 500 fF
xvn6 vctrl gn6 vctrl gnd sg13_hv_nmos w=15.3u l=0.7u ng=4 as=3.24p ad=3.24p ps=19.4u pd=19.4u  $ as on p
xrgn6 gn6 tap6 gnd rppd w=0.5u l=5.5u  $ 3 kOhm gate feed

.ends bank
