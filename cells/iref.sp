.subckt iref vbn ibcp pd vcc vdd gnd

* PTAT CORE
xmp1 n1 pg vcc vcc sg13_hv_pmos w=100u l=2u ng=4 as=22.5p ad=15p ps=151.8u pd=101.2u  $ 50 uA, hv because the drain sits 1.7 V below vcc
xmp2 pg pg vcc vcc sg13_hv_pmos w=100u l=2u ng=4 as=22.5p ad=15p ps=151.8u pd=101.2u  $ 2 um long to hold the 1:1 ratio against Vds
xq1 n1 n1 gnd gnd npn13G2 Nx=1                             $ unit side of the 8:1 pair
xq2 n2 n1 e2 gnd npn13G2 Nx=8                              $ 8:1 gives 54 mV of DeltaVbe at 27 C
xrptat e2 gnd gnd rppd w=2u l=8.45u b=0                    $ 54 mV / 50 uA
xrcol pg n2 gnd rppd w=1u l=38.9u b=0                       $ 10 kOhm drops Q2 to about 1.1 V Vce at fast
cwpg pg gnd 20f                                            $ 200 um gate line to the mirrors

* START-UP
* S follows vcc through a 1 uA pull-up until the core current pulls it down, so the core also starts on pd release at steady supplies.
xmpstart s pd vcc vcc sg13_hv_pmos w=0.5u l=10u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ about 1 uA
xmnsense s nd gnd gnd sg13_hv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ 5 uA once the core runs
xmnkick pg s gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ strong enough to pull pg down from a dead core

* REFERENCE LEG AND BUFFER
xmp3 x pg vcc vcc sg13_hv_pmos w=200u l=2u ng=8 as=37.5p ad=30p ps=253u pd=202.4u  $ 100 uA
xrshift x c3 gnd rppd w=1u l=19.3u b=0                      $ 5 kOhm, 0.5 V off the leg's Vce
xq3 c3 vbn e3 gnd npn13G2 Nx=1
xre e3 gnd gnd rppd w=2u l=15.4u b=0                       $ 2 kOhm, 0.2 V at 100 uA
xqf cf x vbn gnd npn13G2 Nx=2                              $ carries the tails' base current, about 60 uA at 45 mA
xrcf vcc cf gnd rppd w=2u l=7.5u b=0                        $ 1 kOhm keeps the buffer's Vce under 1.6 V at fast
xcx x gnd cap_cmim w=36.5u l=36.5u                         $ 2 pF dominant pole of the buffer loop
cwvbn vbn gnd 50f                                          $ 500 um of vbn across the core

* NMOS MIRRORS
xmp4 nd pg vcc vcc sg13_hv_pmos w=100u l=2u ng=4 as=22.5p ad=15p ps=151.8u pd=101.2u  $ 50 uA
xmnd nd nd gnd gnd sg13_hv_nmos w=20u l=1u ng=1 as=6p ad=6p ps=40.6u pd=40.6u
xmnpull vbn nd gnd gnd sg13_hv_nmos w=20u l=1u ng=1 as=6p ad=6p ps=40.6u pd=40.6u  $ 50 uA keeps the buffer on with no load

* VBE OVER R
* The pump takes the sum of a PTAT share and Vbe/R, both set by rppd, in the ratio that cancels
* their slopes. Its current then goes as 1/R of rppd, so Icp times R1 holds over temperature and corner.
xmpv cv pg vcc vcc sg13_hv_pmos w=25u l=2u ng=1 as=7.5p ad=7.5p ps=50.6u pd=50.6u  $ one 12.5 uA finger of the core mirror
xrcv cv cq gnd rppd w=0.5u l=79u b=0                        $ 41 kOhm, takes 0.4 V off the Vce of xqv at slow and cold
xqv cq bv gnd gnd npn13G2 Nx=1                             $ Vce 1.2 V at tt, under 1.6 V at every corner
xmnf dv cv bv gnd sg13_hv_nmos w=20u l=1u ng=1 as=6p ad=6p ps=40.6u pd=40.6u  $ sets cv 1.5 to 1.9 V over corners
xrvbe bv gnd gnd rppd w=1u l=81.5u b=0                      $ 21 kOhm, 35 uA of Vbe/R at 27 C
xmpd dv dv vcc vcc sg13_hv_pmos w=100u l=2u ng=4 as=22.5p ad=15p ps=151.8u pd=101.2u
xccv cv gnd cap_cmim w=25.8u l=25.8u                       $ 1 pF dominant pole of the Vbe loop
cwdv dv gnd 5f                                             $ 50 um to the output mirror

* FLAT OUTPUT
xmpvo nf dv vcc vcc sg13_hv_pmos w=100u l=2u ng=4 as=22.5p ad=15p ps=151.8u pd=101.2u  $ 1:1 copy of Vbe/R
xmpt nf pg vcc vcc sg13_hv_pmos w=30u l=2u ng=1 as=9p ad=9p ps=60.6u pd=60.6u  $ 15 uA PTAT share, sized for the flattest Icp times R1
xmnflat nf nf gnd gnd sg13_hv_nmos w=20u l=1u ng=1 as=6p ad=6p ps=40.6u pd=40.6u  $ wide, so ibcp stays in saturation down to 0.3 V
xmnibcp ibcp nf gnd gnd sg13_hv_nmos w=20u l=1u ng=1 as=6p ad=6p ps=40.6u pd=40.6u  $ 50 uA at tt, sunk from the pump
cwibcp ibcp gnd 10f

* POWER-DOWN
xmpinv pdb pd vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ minimum hv devices, static logic
xmninv pdb pd gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpoff pg pdb vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmnoffs s pd gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnoffd nd pd gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnoffx x pd gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmnoffv cv pd gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnofff nf pd gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnoffb vbn pd gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

.ends iref
