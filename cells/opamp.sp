.subckt opamp inp inn out ibias vdd gnd

* BIAS
xmnbias ibias ibias gnd gnd sg13_lv_nmos w=9u l=1u ng=6 as=1.8p ad=1.35p ps=14.4u pd=10.8u  $ 60 uA from the pump
xmntail tailn ibias gnd gnd sg13_lv_nmos w=9u l=1u ng=6 as=1.8p ad=1.35p ps=14.4u pd=10.8u  $ 60 uA for the NMOS pair
xmnpb pbias ibias gnd gnd sg13_lv_nmos w=9u l=1u ng=6 as=1.8p ad=1.35p ps=14.4u pd=10.8u
xmppb pbias pbias vdd vdd sg13_lv_pmos w=30u l=1u ng=6 as=6p ad=4.5p ps=42.4u pd=31.8u  $ 60 uA diode for the PMOS tail
xmptail tailp pbias vdd vdd sg13_lv_pmos w=30u l=1u ng=6 as=6p ad=4.5p ps=42.4u pd=31.8u

* NMOS PAIR, PMOS MIRROR
* Two single-stage pairs share the output so that the input covers 0.35 to 0.85 V at 1.14 V.
xmn1 mirp inp tailn gnd sg13_lv_nmos w=30u l=1u ng=6 as=6p ad=4.5p ps=42.4u pd=31.8u  $ weak inversion for the most gm per microampere
xmn2 out inn tailn gnd sg13_lv_nmos w=30u l=1u ng=6 as=6p ad=4.5p ps=42.4u pd=31.8u
xmp3 mirp mirp vdd vdd sg13_lv_pmos w=15u l=1u ng=3 as=3p ad=3p ps=21.2u pd=21.2u  $ 1 um keeps the mirror's own offset low
xmp4 out mirp vdd vdd sg13_lv_pmos w=15u l=1u ng=3 as=3p ad=3p ps=21.2u pd=21.2u

* PMOS PAIR, NMOS MIRROR
xmp1 mirn inp tailp vdd sg13_lv_pmos w=60u l=1u ng=12 as=10.5p ad=9p ps=74.2u pd=63.6u
xmp2 out inn tailp vdd sg13_lv_pmos w=60u l=1u ng=12 as=10.5p ad=9p ps=74.2u pd=63.6u
xmn3 mirn mirn gnd gnd sg13_lv_nmos w=4.5u l=1u ng=3 as=0.9p ad=0.9p ps=7.2u pd=7.2u
xmn4 out mirn gnd gnd sg13_lv_nmos w=4.5u l=1u ng=3 as=0.9p ad=0.9p ps=7.2u pd=7.2u

.ends opamp
