.subckt tspc_div2 in out vdd gnd

* TSPC FLOP, D = q
* Same sizes as the flops of tspc_div4, which run four times faster.
xp1 n1 q vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xp2 x in n1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xn1 x q gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xp3 y in vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xn2 y x n2 gnd sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xn3 n2 in gnd gnd sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xp4 q y vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3.0u pd=3.0u
xn4 q in n3 gnd sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xn5 n3 y gnd gnd sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u

* OUTPUT BUFFER
* Two stages keep the 20 fF load off the dynamic node q.
xpb1 qi q vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnb1 qi q gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpb2 out qi vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u   $ 20 fF load
xnb2 out qi gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
.ends
