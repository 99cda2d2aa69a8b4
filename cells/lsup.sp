.subckt lsup in out vdd vcc gnd

* INPUT STAGE
* Both hv pull-down gates are driven from vdd inverters, so the input net never sees vcc.
xpinb inb in vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u   $ one logic load on in
xninb inb in gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpind ind inb vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u   $ stiff against kickback from the hv drain
xnind ind inb gnd gnd sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* CROSS-COUPLED STAGE
xnpa na ind gnd gnd sg13_hv_nmos w=2.0u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u   $ wins over the pmos at 1.14 V gate drive, slow
xnpb nb inb gnd gnd sg13_hv_nmos w=2.0u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xppa na nb vcc vcc sg13_hv_pmos w=0.5u l=0.8u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   $ long and narrow, weak against the pull-down
xppb nb na vcc vcc sg13_hv_pmos w=0.5u l=0.8u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* When one side falls, the other drain has just been released and is kicked below ground
* through the pmos gate capacitance. 10 fF on each drain keeps the pmos under 3 V.
xcna na gnd cap_cmim w=2.6u l=2.6u   $ 10 fF
xcnb nb gnd cap_cmim w=2.6u l=2.6u

* OUTPUT DRIVER
xpo1 nbo nb vcc vcc sg13_hv_pmos w=2.0u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u   $ taper of four to the last stage
xno1 nbo nb gnd gnd sg13_hv_nmos w=1.0u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpo2 out nbo vcc vcc sg13_hv_pmos w=8.0u l=0.4u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u   $ 200 fF band line
xno2 out nbo gnd gnd sg13_hv_nmos w=4.0u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
.ends
