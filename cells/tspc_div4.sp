.subckt tspc_div4 in out vdd gnd

* FIRST FLOP, D = bfb, output a
xp1a n1a bfb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u   $ pull-up stack of two
xp2a xa in n1a vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xn1a xa bfb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   $ balances the pmos stack
xp3a ya in vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u   $ precharge
xn2a ya xa n2a gnd sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u   $ fast discharge of ya limits the output glitch
xn3a n2a in gnd gnd sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xp4a a ya vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3.0u pd=3.0u   $ drives the next flop input only
xn4a a in n3a gnd sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u   $ stack of two against 1.2u pmos
xn5a n3a ya gnd gnd sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u

* SECOND FLOP, D = a, output b
xp1b n1b a vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u   $ same sizes as the first flop
xp2b xb in n1b vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xn1b xb a gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xp3b yb in vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xn2b yb xb n2b gnd sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xn3b n2b in gnd gnd sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xp4b b yb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3.0u pd=3.0u
xn4b b in n3b gnd sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xn5b n3b yb gnd gnd sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u

* TWIST AND OUTPUT
* Each flop inverts, so one inverter in the loop makes a two-stage Johnson counter.
* All four states lie on the count cycle, so no reset is needed.
xpfb bfb b vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u   $ loop gates and the output stage
xnfb bfb b gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpout out bfb vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u   $ about 20 fF load
xnout out bfb gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
cwfb bfb gnd 1f   $ 10 um loop back to the first flop
.ends
