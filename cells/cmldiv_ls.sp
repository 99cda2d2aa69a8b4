.subckt cmldiv_ls inp inn out vbn vcc vdd gnd

* CLOCK LEVEL SHIFT
XQefp vcc inp clkp gnd npn13G2 Nx=1             $ 0.2 mA follower
XQefn vcc inn clkn gnd npn13G2 Nx=1             $ matched to XQefp
XRcsinkp clkp csinkp gnd rppd w=1u l=3.59u      $ 1 kOhm, 0.2 V off the sink Vce
XQsinkp csinkp vbn esinkp gnd npn13G2 Nx=2      $ 0.2 mA at 100 uA per emitter
XRcsinkn clkn csinkn gnd rppd w=1u l=3.59u      $ 1 kOhm, 0.2 V off the sink Vce
XQsinkn csinkn vbn esinkn gnd npn13G2 Nx=2      $ matched to XQsinkp
XRsinkp esinkp gnd gnd rppd w=1u l=3.59u        $ 1 kOhm for 0.2 mA
XRsinkn esinkn gnd gnd rppd w=1u l=3.59u        $ matched to XRsinkp
cwclkp clkp gnd 3f                              $ 30 um of clock wire to both latches
cwclkn clkn gnd 3f                              $ matched to cwclkp

* MASTER LATCH
XQmtp mn sn mtrack gnd npn13G2 Nx=1             $ 0.5 mA at full current
XQmtn mp sp mtrack gnd npn13G2 Nx=1             $ matched to XQmtp
XQmhp mn mp mhold gnd npn13G2 Nx=1              $ same size as the track pair
XQmhn mp mn mhold gnd npn13G2 Nx=1              $ matched to XQmhp
XQmct mtrack clkn mtail gnd npn13G2 Nx=1        $ 0.5 mA clock switch
XQmch mhold clkp mtail gnd npn13G2 Nx=1         $ matched to XQmct
XQmtail mtail vbn emtail gnd npn13G2 Nx=4       $ 0.5 mA at 125 uA per emitter
XRmtail emtail gnd gnd rppd w=1u l=1.23u        $ 388 Ohm for 0.5 mA
XRmp vcc mp gnd rppd w=1u l=2.05u               $ 600 Ohm, 0.3 V swing at 0.5 mA
XRmn vcc mn gnd rppd w=1u l=2.05u               $ matched to XRmp
cwmp mp gnd 2f                                  $ 20 um to the slave
cwmn mn gnd 2f                                  $ matched to cwmp

* SLAVE LATCH
XQstp sn mp strack gnd npn13G2 Nx=1             $ 0.5 mA at full current
XQstn sp mn strack gnd npn13G2 Nx=1             $ matched to XQstp
XQshp sn sp shold gnd npn13G2 Nx=1              $ same size as the track pair
XQshn sp sn shold gnd npn13G2 Nx=1              $ matched to XQshp
XQsct strack clkp stail gnd npn13G2 Nx=1        $ 0.5 mA clock switch
XQsch shold clkn stail gnd npn13G2 Nx=1         $ matched to XQsct
XQstail stail vbn estail gnd npn13G2 Nx=4       $ 0.5 mA at 125 uA per emitter
XRstail estail gnd gnd rppd w=1u l=1.23u        $ 388 Ohm for 0.5 mA
XRsp vcc sp gnd rppd w=1u l=2.05u               $ 600 Ohm, 0.3 V swing at 0.5 mA
XRsn vcc sn gnd rppd w=1u l=2.05u               $ matched to XRsp
cwsp sp gnd 3f                                  $ 30 um to the master and the shifter
cwsn sn gnd 3f                                  $ matched to cwsp

* SHIFTER INPUT
XQlefp vcc sp lsp gnd npn13G2 Nx=1              $ 0.1 mA follower
XQlefn vcc sn lsn gnd npn13G2 Nx=1              $ matched to XQlefp
XRclsinkp lsp clsinkp gnd rppd w=0.5u l=3.59u   $ 2 kOhm, 0.2 V off the sink Vce
XQlsinkp clsinkp vbn elsinkp gnd npn13G2 Nx=1   $ 0.1 mA, same density as the reference leg
XRclsinkn lsn clsinkn gnd rppd w=0.5u l=3.59u   $ 2 kOhm, 0.2 V off the sink Vce
XQlsinkn clsinkn vbn elsinkn gnd npn13G2 Nx=1   $ matched to XQlsinkp
XRlsinkp elsinkp gnd gnd rppd w=0.5u l=3.59u    $ 2 kOhm for 0.1 mA
XRlsinkn elsinkn gnd gnd rppd w=0.5u l=3.59u    $ matched to XRlsinkp
XQlp gatep lsp ltail gnd npn13G2 Nx=1           $ 0.3 mA switch
XQln gaten lsn ltail gnd npn13G2 Nx=1           $ matched to XQlp
XQltail ltail vbn eltail gnd npn13G2 Nx=3       $ 0.3 mA at 100 uA per emitter
XRltail eltail gnd gnd rppd w=1u l=2.31u        $ 667 Ohm for 0.3 mA

* CURRENT FOLD
* Each switch pulls its current from an hv pmos diode, which the fold mirrors 3:1. The gate drive is whatever
* the pmos needs for that current, so it grows at -40 C where its threshold rises, instead of following the
* PTAT tail current through a resistor. The off diode drifts up to about a threshold below vcc, which keeps the
* off switch under 1.6 V of Vce at fast.
* The hv pmos currents are folded into hv nmos diodes, so the vdd side only ever sees a gate-source voltage.
* Up to vcc lies across the fold drains' junctions, as in the kit's own I/O level shifter (sg13g2_LevelUp) at its
* 3.3 V I/O supply.
XPdp gatep gatep vcc vcc sg13_hv_pmos w=24u l=0.45u ng=1 as=7.2p ad=7.2p ps=48.6u pd=48.6u  $ 3:1 with XPfp, 1.1 V at 0.3 mA
XPdn gaten gaten vcc vcc sg13_hv_pmos w=24u l=0.45u ng=1 as=7.2p ad=7.2p ps=48.6u pd=48.6u  $ matched to XPdp
XPfp foldp gatep vcc vcc sg13_hv_pmos w=8u l=0.45u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u    $ 0.1 mA at 27 C, PTAT
XPfn foldn gaten vcc vcc sg13_hv_pmos w=8u l=0.45u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u    $ matched to XPfp
cwgatep gatep gnd 2f                            $ 20 um from the diode to the fold
cwgaten gaten gnd 2f                            $ matched to cwgatep
XNdp foldp foldp gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u      $ diode near 1 V at 0.1 mA
XNdn foldn foldn gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u      $ matched to XNdp
cwfoldp foldp gnd 2f                            $ 20 um to the vdd side
cwfoldn foldn gnd 2f                            $ matched to cwfoldp

* VDD SIDE
XNpull comp foldp gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u     $ 1:1 with XNdp
XNmir mirror foldn gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u    $ 1:1 with XNdn
XPmd mirror mirror vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u    $ diode for the pull-up mirror
XPpush comp mirror vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u    $ 1:1 with XPmd

* OUTPUT DRIVER
XPi1 mid comp vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u     $ light load on comp
XNi1 mid comp gnd gnd sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u  $ half the pmos width
XPi2 out mid vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u          $ tspc_div4 input and wire, about 10 fF
XNi2 out mid gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u      $ half the pmos width

.ends cmldiv_ls
