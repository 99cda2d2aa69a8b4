.subckt pfd ref div hold up upb dn dnb phase_ok vdd gnd

* DETECTOR FLOPS
xfup upq ref vdd rstb vdd gnd sg13g2_dfrbpq_1
xfdn dnq div vdd rstb vdd gnd sg13g2_dfrbpq_1

* RESET
xrnand rstb upq dnq vdd gnd sg13g2_nand2_1
cwrst rstb gnd 2f   $ 20 um to both flops

* OVERLAP TIMER
* The flops take about 250 ps at tt to clear after RESET_B falls, which made the overlap
* 260 to 540 ps. The outputs are gated off by rstb delayed through four gates instead,
* so the overlap is about 150 ps at fast and 300 ps at slow. Two gates are too short for the
* pump, whose PMOS switch gates then never reach ground. The last gate also takes hold, which
* keeps both outputs low without touching the edges that start a pulse.
xdly1 rdly1 rstb vdd gnd sg13g2_inv_1
xdly2 rdly2 rdly1 vdd gnd sg13g2_inv_1
xdly3 rdly3 rdly2 vdd gnd sg13g2_inv_1
xdly4 rstb_late rdly3 hold vdd gnd sg13g2_nor2_1
cwdly rstb_late gnd 2f   $ 20 um to both gates

* UP GATE AND DRIVERS
* upb passes two inverters and up a pass gate and one inverter, so both reach the pump together.
xgup upg upq rstb_late vdd gnd sg13g2_nand2_1
xpup1 upi upg vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u   $ light load on the gate output
xnup1 upi upg gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpup2 upb upi vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u   $ one inv_8 of the pump plus wire
xnup2 upb upi gnd gnd sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpupt upt gnd upg vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u   $ always-on pass gate
xnupt upt vdd upg gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpupo up upt vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u   $ matches the upb driver
xnupo up upt gnd gnd sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* DN GATE AND DRIVERS
xgdn dng dnq rstb_late vdd gnd sg13g2_nand2_1
xpdn1 dni dng vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u   $ light load on the gate output
xndn1 dni dng gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpdn2 dnb dni vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u   $ one inv_8 of the pump plus wire
xndn2 dnb dni gnd gnd sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpdnt dnt gnd dng vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u   $ always-on pass gate
xndnt dnt vdd dng gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpdno dn dnt vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u   $ matches the dnb driver
xndno dn dnt gnd gnd sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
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
* phase_ok is sampled on the falling edge of ref, away from the lock edges. The flag is held
* clear while ref is low, starting five gates after the sampling clock to hold ok_d through the
* capture. A long DN interval always ends at a rising ref edge, and long_b stays low for the
* flop's clock-to-output delay after that edge, which is longer than the six gates that
* release the clear, so it is still recorded.
xwin0 refb ref vdd gnd sg13g2_inv_1
xwin1 ck1 refb vdd gnd sg13g2_inv_1
xwin2 ck2 ck1 vdd gnd sg13g2_inv_1
xwin3 ck3 ck2 vdd gnd sg13g2_inv_1
xwin4 ck4 ck3 vdd gnd sg13g2_inv_1
xwin5 clr_b ck4 vdd gnd sg13g2_inv_1

* ERROR FLAG, SET DOMINANT
xseen seen ok_d long_b vdd gnd sg13g2_nand2_1
xokd ok_d seen clr_b vdd gnd sg13g2_nand2_1

* OUTPUT FLAG
xfok phase_ok refb ok_d vdd vdd gnd sg13g2_dfrbpq_1
.ends
