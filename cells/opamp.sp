.subckt opamp inp inn out ibias vdd gnd

* BIAS
* The 20 uA from the pump enters through xrcn, so ibias sits 0.25 V above nref and biases the NMOS
* cascodes with that much across the sinks below them.
xrcn ibias nref gnd rppd w=0.5u l=24u b=0                 $ 12.5 kOhm
xmnref nref nref gnd gnd sg13_lv_nmos w=24u l=1u ng=4 as=5.4p ad=3.6p ps=37.8u pd=25.2u
xmntail tailn nref gnd gnd sg13_lv_nmos w=32u l=1u ng=6 as=6.4p ad=4.8p ps=45.07u pd=33.8u  $ 30 uA for the NMOS pair
xmnpb vcp nref gnd gnd sg13_lv_nmos w=10u l=1u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u  $ 10 uA for the PMOS bias
xrcp vbp vcp gnd rppd w=0.5u l=48u b=0                    $ 25 kOhm, 0.25 V under the diode for the PMOS cascodes
xmppb vbp vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=4.5p ad=3p ps=31.8u pd=21.2u
xmptail tailp vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=8 as=11.25p ad=9p ps=78u pd=62.4u  $ 30 uA for the PMOS pair

* INPUT PAIRS
xmn1 a1 inn tailn gnd sg13_lv_nmos w=32u l=0.5u ng=4 as=7.2p ad=4.8p ps=49.8u pd=33.2u  $ moderate inversion, small drain load on the fold
xmn2 a2 inp tailn gnd sg13_lv_nmos w=32u l=0.5u ng=4 as=7.2p ad=4.8p ps=49.8u pd=33.2u
xmp1 b1 inn tailp vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=7.5p ad=6p ps=53u pd=42.4u  $ weak inversion, carries the window's lower half
xmp2 b2 inp tailp vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=7.5p ad=6p ps=53u pd=42.4u

* CURRENT SWITCH
* Above mid-window xmpsw takes the PMOS tail current and xmntail2 adds it to the NMOS tail, so the
* NMOS pair alone has the transconductance of both pairs and the bandwidth holds up to 0.85 V.
xmpsw swn vcp tailp vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=7.5p ad=6p ps=53u pd=42.4u
xmnsw swn swn gnd gnd sg13_lv_nmos w=24u l=1u ng=4 as=5.4p ad=3.6p ps=37.8u pd=25.2u
xmntail2 tailn swn gnd gnd sg13_lv_nmos w=24u l=1u ng=4 as=5.4p ad=3.6p ps=37.8u pd=25.2u

* FOLDED CASCODE
* The mirror sits on top with the output transistor's length and about its current density, so fold
* follows the output gate over process, supply and temperature and both branches see the same bias.
xmpm1 a1 fold vdd vdd sg13_lv_pmos w=20u l=0.15u ng=4 as=4.5p ad=3p ps=31.8u pd=21.2u
xmpm2 a2 fold vdd vdd sg13_lv_pmos w=20u l=0.15u ng=4 as=4.5p ad=3p ps=31.8u pd=21.2u
xmpc1 fold vcp a1 vdd sg13_lv_pmos w=20u l=0.2u ng=2 as=6p ad=3p ps=41.2u pd=20.6u  $ short and narrow to keep the fold poles above 400 MHz
xmpc2 first vcp a2 vdd sg13_lv_pmos w=20u l=0.2u ng=2 as=6p ad=3p ps=41.2u pd=20.6u
xmnc1 fold ibias b1 gnd sg13_lv_nmos w=8u l=0.5u ng=2 as=2.4p ad=1.2p ps=17.2u pd=8.6u
xmnc2 first ibias b2 gnd sg13_lv_nmos w=8u l=0.5u ng=2 as=2.4p ad=1.2p ps=17.2u pd=8.6u
xmnt1 b1 nref gnd gnd sg13_lv_nmos w=36u l=1u ng=6 as=7.2p ad=5.4p ps=50.4u pd=37.8u  $ 30 uA, PMOS pair folds in here
xmnt2 b2 nref gnd gnd sg13_lv_nmos w=36u l=1u ng=6 as=7.2p ad=5.4p ps=50.4u pd=37.8u

* OUTPUT STAGE
xmpout out first vdd vdd sg13_lv_pmos w=120u l=0.15u ng=20 as=19.8p ad=18p ps=138.6u pd=126u  $ stays saturated with 0.29 V at 0.85 V and 1.14 V
xmnsink out nref gnd gnd sg13_lv_nmos w=190u l=1u ng=32 as=30.28p ad=28.5p ps=212.1u pd=199.6u  $ 155 to 225 uA, absorbs the pump's idle difference
xrz first cz gnd rppd w=1u l=6u b=0                       $ 1.56 kOhm, zero under the dump node's pole
xcc cz out cap_cmim w=18u l=18u                           $ 0.49 pF

.ends opamp
