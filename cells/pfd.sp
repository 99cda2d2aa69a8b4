.subckt pfd ref div up upb dn dnb phase_ok vdd gnd

* DETECTOR FLOPS
xfup upq upqn ref vdd rstb vdd gnd sg13g2_dfrbp_1
xfdn dnq dnqn div vdd rstb vdd gnd sg13g2_dfrbp_1

* RESET PATH
* The flops' own reset-to-output delay already makes the reset pulse 260 ps long at fast,
* so the nand drives RESET_B directly and no delay stage is added.
xrnand rstb upq dnq vdd gnd sg13g2_nand2_2
cwrst rstb gnd 2f   $ 20 um to both flops

* UP DRIVERS
* The true output passes two inverters and the complement a pass gate and one inverter,
* so their crossings line up at the pump switches.
xpup1 upi upq vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u   $ light load on the flop output
xnup1 upi upq gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpup2 up upi vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u   $ 10 fF switch gate plus wire
xnup2 up upi gnd gnd sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpupt upt gnd upq vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u   $ always-on pass gate
xnupt upt vdd upq gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpupb upb upt vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u   $ matches the true driver
xnupb upb upt gnd gnd sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* DN DRIVERS
xpdn1 dni dnq vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u   $ light load on the flop output
xndn1 dni dnq gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpdn2 dn dni vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u   $ 10 fF switch gate plus wire
xndn2 dn dni gnd gnd sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpdnt dnt gnd dnq vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u   $ always-on pass gate
xndnt dnt vdd dnq gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpdnb dnb dnt vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u   $ matches the true driver
xndnb dnb dnt gnd gnd sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
cwup up gnd 2f
cwupb upb gnd 2f
cwdn dn gnd 2f
cwdnb dnb gnd 2f

* ONE-SIDED PULSE DETECTOR
* Only UP xor DN is timed, so the reset overlap never counts as phase error.
* The ramp uses rhigh into a pmos gate capacitor. The negative temperature coefficient of rhigh
* offsets its slow-corner sheet resistance, and the gate oxide varies less than cap_cmim,
* which keeps the 300 ps threshold inside 250 to 400 ps over the corners.
xsxn single_b upq dnq vdd gnd sg13g2_xnor2_1
xprmp rmpd single_b vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u   $ small against the resistor
xrrmp rmpd ramp gnd rhigh w=0.5u l=6u b=0   $ 12 squares, sets the 300 ps threshold
xnrmp ramp single_b gnd gnd sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u   $ empties the ramp within 50 ps
xcrmp vdd ramp vdd vdd sg13_lv_pmos w=0.95u l=1.0u ng=1 as=0.285p ad=0.285p ps=2.5u pd=2.5u   $ inverted over the whole ramp
xpdet long_b ramp vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u   $ weak, threshold near the nmos threshold
xndet long_b ramp gnd gnd sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* CYCLE WINDOW
* phase_ok is sampled on the falling edge of ref, away from the lock edges, and the flag
* is cleared just after that edge.
* The clear starts four gates after the sampling clock to hold ok_d through the capture,
* and lasts one delay cell so that the flag latch settles.
xwin0 refb ref vdd gnd sg13g2_inv_1
xwin1 ck1 refb vdd gnd sg13g2_inv_1
xwin2 ck2 ck1 vdd gnd sg13g2_inv_1
xwin3 ck3 ck2 vdd gnd sg13g2_inv_1
xwin4 ck4 ck3 vdd gnd sg13g2_inv_1
xwin5 ck5 ck4 vdd gnd sg13g2_dlygate4sd1_1
xwin6 ck6 ck5 vdd gnd sg13g2_inv_1
xclr clr_b ck4 ck6 vdd gnd sg13g2_nand2_1

* ERROR FLAG, SET DOMINANT
xseen seen ok_d long_b vdd gnd sg13g2_nand2_1
xokd ok_d seen clr_b vdd gnd sg13g2_nand2_1

* OUTPUT FLAG
xfok phase_ok phase_okn refb ok_d vdd vdd gnd sg13g2_dfrbp_1
.ends
