.subckt cp up upb dn dnb vctrl hold icp0 icp1 ibcp ampin dump ampbias rep nbias rbbias vdd gnd

* BIAS
xmpref ibcp ibcp vdd vdd sg13_lv_pmos w=100u l=1.5u ng=10 as=18p ad=15p ps=123.6u pd=103u  $ 50 uA from iref, 5 uA fingers of 10/1.5
xmpnref nbias ibcp vdd vdd sg13_lv_pmos w=100u l=1.5u ng=10 as=18p ad=15p ps=123.6u pd=103u  $ 50 uA copy for the DN side
xmncref nbias vcas nref gnd sg13_lv_nmos w=20u l=0.5u ng=5 as=3.6p ad=3.6p ps=25.8u pd=25.8u  $ reference cascode, density of the output cascode
xmnref nref nbias gnd gnd sg13_lv_nmos w=20u l=1.5u ng=10 as=3.6p ad=3p ps=27.6u pd=23u  $ the sinks' density, rbamp trims its current
xmpcas vcas ibcp vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1 as=6p ad=6p ps=40.6u pd=40.6u  $ 10 uA for the cascode bias
xrcas vcas vcasd gnd rppd w=0.5u l=39.2u b=0              $ 20 kOhm, 0.2 V across the sinks
xmncasd vcasd vcasd gnd gnd sg13_lv_nmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ one cascode finger at its own density
xmpamp ampbias ibcp vdd vdd sg13_lv_pmos w=40u l=1.5u ng=2 as=12p ad=6p ps=81.2u pd=40.6u  $ 20 uA, the dump buffer's bias
xmprb rbbias ibcp vdd vdd sg13_lv_pmos w=10u l=1.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 5 uA, rbamp's bias
cwbias ibcp gnd 10f                                        $ 100 um from iref

* CONTROL DECODE
xinvhold holdb hold vdd gnd sg13g2_inv_1
xinv0 icp0b icp0 vdd gnd sg13g2_inv_1
xinv1 icp1b icp1 vdd gnd sg13g2_inv_1

* GATE MUX, SCALE BIT 0
* Only the scale bits switch source gates. In hold the detector keeps UP and DN low, so every segment stays
* biased and runs into the dump node, and the sources need no time to recover when hold is released.
xmpg0 pg0 icp0b ibcp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ pass gate, carries no current
xmng0 pg0 icp0 ibcp gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmpoff0 pg0 icp0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ segment off
xmnp0 ng0 icp0 nbias gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmpp0 ng0 icp0b nbias vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmnoff0 ng0 icp0b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* GATE MUX, SCALE BIT 1
xmpg1 pg1 icp1b ibcp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmng1 pg1 icp1 ibcp gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmpoff1 pg1 icp1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnp1 ng1 icp1 nbias gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmpp1 ng1 icp1b nbias vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmnoff1 ng1 icp1b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* UP SOURCES
xmupb sup ibcp vdd vdd sg13_lv_pmos w=570u l=1.5u ng=57 as=87p ad=87p ps=597.4u pd=597.4u  $ 285 uA
xmup0 sup pg0 vdd vdd sg13_lv_pmos w=30u l=1.5u ng=3 as=6p ad=6p ps=41.2u pd=41.2u  $ 15 uA
xmup1 sup pg1 vdd vdd sg13_lv_pmos w=60u l=1.5u ng=6 as=12p ad=9p ps=82.4u pd=61.8u  $ 30 uA
cwsup sup gnd 5f

* DN SINKS
* Each group has its own cascode of 5.5 um fingers at 15 uA, so every sink sees the same Vds whatever the
* code. With one shared cascode the sinks' Vds fell with the code, and the replica matched one code only.
xmdnb sc nbias gnd gnd sg13_lv_nmos w=114u l=1.5u ng=57 as=17.4p ad=17.4p ps=133.4u pd=133.4u  $ 285 uA
xmdn0 sc0 ng0 gnd gnd sg13_lv_nmos w=6u l=1.5u ng=3 as=1.2p ad=1.2p ps=9.2u pd=9.2u  $ 15 uA
xmdn1 sc1 ng1 gnd gnd sg13_lv_nmos w=12u l=1.5u ng=6 as=2.4p ad=1.8p ps=18.4u pd=13.8u  $ 30 uA
xmdncas sdn vcas sc gnd sg13_lv_nmos w=104.5u l=0.5u ng=19 as=18.7p ad=17.6p ps=124.3u pd=118.8u  $ output cascode, 19 fingers
xmdncas0 sdn vcas sc0 gnd sg13_lv_nmos w=5.5u l=0.5u ng=1 as=1.87p ad=1.87p ps=11.68u pd=11.68u  $ one finger
xmdncas1 sdn vcas sc1 gnd sg13_lv_nmos w=11u l=0.5u ng=2 as=2.2p ad=1.65p ps=15.8u pd=11.6u  $ two fingers
cwsdn sdn gnd 5f

* SWITCH DRIVERS
* Each switch gate is driven by one inverter from the opposite phase, so the detector sees a small load
* and all four gates move with the same delay.
xdrvuo gupo up vdd gnd sg13g2_inv_8                        $ about 75 fF of PMOS switch gate
xdrvud gupd upb vdd gnd sg13g2_inv_8
xdrvdo gdno dnb vdd gnd sg13g2_inv_8
xdrvdd gdnd dn vdd gnd sg13g2_inv_8

* STEERING
* The switches are small. At the window ends one polarity has little gate drive, and the charge that its
* gate and junctions trade with vctrl at each edge moves with vctrl. Four times wider switches moved the
* net charge by 9 fC a cycle over the window at tt. The dump-side PMOS is 13% narrower than its vctrl
* twin, so sup sits a little higher in idle and gives back at each pulse what the UP edges lose.
xmswuo vctrl gupo sup vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=4.9p ad=4.5p ps=34.5u pd=31.8u
xmswud dump gupd sup vdd sg13_lv_pmos w=26u l=0.13u ng=6 as=4.2p ad=3.9p ps=29.9u pd=27.6u  $ puts the null within 1 ps at tt
xmswdo vctrl gdno sdn gnd sg13_lv_nmos w=16u l=0.13u ng=4 as=2.7p ad=2.4p ps=19.4u pd=17.2u  $ least gate drive at the top of the window
xmswdd dump gdnd sdn gnd sg13_lv_nmos w=16u l=0.13u ng=4 as=2.7p ad=2.4p ps=19.4u pd=17.2u
cwvctrl vctrl gnd 10f                                      $ 100 um to the filter and banks

* FEEDTHROUGH BALANCE
* The PMOS output switch couples more gate charge into vctrl than the NMOS one at each edge, which
* put a dipole on every reset overlap. gupd moves opposite to gupo, so a small capacitor from gupd
* returns the difference.
xcft vctrl gupd cap_cmim w=2.24u l=2.24u                  $ 7.5 fF, scaled with the switches
* The dump-side switches differ the same way, and their kick moved dump 13 to 15 mV from vctrl through
* every pulse at tt. gupo moves opposite to gupd, so the same capacitor from gupo halves that.
xcfd dump gupo cap_cmim w=2.24u l=2.24u                   $ 7.5 fF

* DUMP NODE
* A switching source node carries its charge between dump and vctrl, so any difference between the two
* acts as pump charge. The small capacitor lets the buffer follow vctrl's step after every pulse.
xcdump dump gnd cap_cmim w=25.8u l=25.8u                  $ 1 pF, a 200 ps pulse dips dump by 60 to 100 mV
cwdump dump gnd 5f

* REPLICA
* Three fingers of each side at their own density, with an on switch each, so rep sits where the output
* switches do during a pulse. rbamp holds rep at vctrl by trimming nbias, which sets every DN sink, so the
* currents are equal at whatever vctrl the loop settles on. rep's capacitor is the loop's dominant pole.
xmuprep uprep ibcp vdd vdd sg13_lv_pmos w=30u l=1.5u ng=3 as=6p ad=6p ps=41.2u pd=41.2u  $ 15 uA, 3 of the 10 um UP fingers
xmswurep rep gnd uprep vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ output switch at its density
xmswdrep rep vdd dnrep gnd sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmcasrep dnrep vcas screp gnd sg13_lv_nmos w=5.5u l=0.5u ng=1 as=1.87p ad=1.87p ps=11.68u pd=11.68u  $ output cascode at its density
xmdnrep screp nbias gnd gnd sg13_lv_nmos w=6u l=1.5u ng=3 as=1.2p ad=1.2p ps=9.2u pd=9.2u  $ 3 of the 2 um DN fingers
xcrep rep gnd cap_cmim w=25.8u l=25.8u                    $ 1 pF, crossover near 4 MHz
cwrep rep gnd 5f
* In hold rep is tied to dump, which sits at vmid with vctrl, so the loop closes at release from rep at
* vctrl. Left free, rep started near ground and slewed on the replica's few uA of imbalance for 0.4 us.
xmnrep rep hold dump gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmprep rep holdb dump vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* MIDPOINT AND HOLD
xrtop vdd vmid gnd rppd w=0.5u l=118u b=0                 $ 60 kOhm each side, 10 uA
xrbot vmid gnd gnd rppd w=0.5u l=118u b=0
xmnin ampin holdb vctrl gnd sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ buffer input follows vctrl within a nanosecond of its pulse steps, or vmid in hold
xmpin ampin hold vctrl vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.4p ad=1.2p ps=17.2u pd=8.6u
xmnmid ampin hold vmid gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmpmid ampin holdb vmid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmnhold vctrl hold dump gnd sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ pulls the filter to vmid in hold
xmphold vctrl holdb dump vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.4p ad=1.2p ps=17.2u pd=8.6u  $ about 200 Ohm, small beside R1
cwampin ampin gnd 3f

.ends cp
