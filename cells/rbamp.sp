.subckt rbamp inp inn out ibias vdd gnd

* BIAS
xrcn ibias nref gnd rppd w=0.5u l=96u b=0                 $ 50 kOhm, 0.25 V over nref for the NMOS cascodes at 5 uA
xmnref nref nref gnd gnd sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmntail tailn nref gnd gnd sg13_lv_nmos w=8u l=1u ng=2 as=1.6p ad=1.2p ps=11.6u pd=8.6u  $ 7 uA for the NMOS pair
xmnpb vcp nref gnd gnd sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ 2.5 uA for the PMOS bias
xrcp vbp vcp gnd rppd w=0.5u l=192u b=0                   $ 100 kOhm, 0.25 V under the diode for the PMOS cascodes
xmppb vbp vbp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmptail tailp vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=3.2p ad=2.4p ps=21.6u pd=16.6u  $ 7 uA for the PMOS pair

* INPUT PAIRS
* Both pairs, so that the inputs work from 0.35 to 0.85 V on 1.14 V. The transconductance doubles at
* mid-window, which only moves the replica loop's crossover between about 2 and 5 MHz.
xmn1 a1 inn tailn gnd sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn2 a2 inp tailn gnd sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp1 b1 inn tailp vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=2p ad=1.5p ps=14.6u pd=10.6u
xmp2 b2 inp tailp vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=2p ad=1.5p ps=14.6u pd=10.6u

* FOLDED CASCODE
xmpm1 a1 fold vdd vdd sg13_lv_pmos w=5u l=0.15u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmpm2 a2 fold vdd vdd sg13_lv_pmos w=5u l=0.15u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmpc1 fold vcp a1 vdd sg13_lv_pmos w=5u l=0.2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmpc2 out vcp a2 vdd sg13_lv_pmos w=5u l=0.2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmnc1 fold ibias b1 gnd sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnc2 out ibias b2 gnd sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnt1 b1 nref gnd gnd sg13_lv_nmos w=9u l=1u ng=2 as=1.8p ad=1.35p ps=12.6u pd=9.6u  $ 7.5 uA, PMOS pair folds in here
xmnt2 b2 nref gnd gnd sg13_lv_nmos w=9u l=1u ng=2 as=1.8p ad=1.35p ps=12.6u pd=9.6u

.ends rbamp
