.subckt qsign clkp clkn dp dn q vbn vcc vdd gnd

* CLOCK LEVEL SHIFT
XQefp vcc clkp ckp gnd npn13G2 Nx=1             $ 0.1 mA follower
XQefn vcc clkn ckn gnd npn13G2 Nx=1             $ matched to XQefp
XRcsinkp ckp csinkp gnd rppd w=0.5u l=3.59u     $ 2 kOhm, 0.2 V off the sink Vce
XQsinkp csinkp vbn esinkp gnd npn13G2 Nx=1      $ 0.1 mA, same density as the reference leg
XRcsinkn ckn csinkn gnd rppd w=0.5u l=3.59u     $ 2 kOhm, 0.2 V off the sink Vce
XQsinkn csinkn vbn esinkn gnd npn13G2 Nx=1      $ matched to XQsinkp
XRsinkp esinkp gnd gnd rppd w=0.5u l=3.59u      $ 2 kOhm for 0.1 mA
XRsinkn esinkn gnd gnd rppd w=0.5u l=3.59u      $ matched to XRsinkp
cwckp ckp gnd 3f                                $ 30 um of clock wire to both latches
cwckn ckn gnd 3f                                $ matched to cwckp

* MASTER LATCH
* Transparent while the I clock is low, so Q is captured at the rising edge of I.
XQmtp mn dp mtrack gnd npn13G2 Nx=1             $ 0.4 mA at full current
XQmtn mp dn mtrack gnd npn13G2 Nx=1             $ matched to XQmtp
XQmhp mn mp mhold gnd npn13G2 Nx=1              $ same size as the track pair
XQmhn mp mn mhold gnd npn13G2 Nx=1              $ matched to XQmhp
XQmct mtrack ckn mtail gnd npn13G2 Nx=1         $ 0.4 mA clock switch
XQmch mhold ckp mtail gnd npn13G2 Nx=1          $ matched to XQmct
XQmtail mtail vbn emtail gnd npn13G2 Nx=4       $ 0.4 mA at 100 uA per emitter
XRmtail emtail gnd gnd rppd w=1u l=1.67u        $ 500 Ohm for 0.4 mA
XRmp vcc mp gnd rppd w=1u l=2.63u               $ 750 Ohm, 0.3 V swing at 0.4 mA
XRmn vcc mn gnd rppd w=1u l=2.63u               $ matched to XRmp
cwmp mp gnd 2f                                  $ 20 um to the slave
cwmn mn gnd 2f                                  $ matched to cwmp

* SLAVE LATCH
XQstp sn mp strack gnd npn13G2 Nx=1             $ 0.4 mA at full current
XQstn sp mn strack gnd npn13G2 Nx=1             $ matched to XQstp
XQshp sn sp shold gnd npn13G2 Nx=1              $ same size as the track pair
XQshn sp sn shold gnd npn13G2 Nx=1              $ matched to XQshp
XQsct strack ckp stail gnd npn13G2 Nx=1         $ 0.4 mA clock switch
XQsch shold ckn stail gnd npn13G2 Nx=1          $ matched to XQsct
XQstail stail vbn estail gnd npn13G2 Nx=4       $ 0.4 mA at 100 uA per emitter
XRstail estail gnd gnd rppd w=1u l=1.67u        $ 500 Ohm for 0.4 mA
XRsp vcc sp gnd rppd w=1u l=2.63u               $ 750 Ohm, 0.3 V swing at 0.4 mA
XRsn vcc sn gnd rppd w=1u l=2.63u               $ matched to XRsp

* SHIFTER INPUT
* The output is static, so the shifter runs on about 0.2 mA.
XQlefp vcc sn lsp gnd npn13G2 Nx=1              $ 50 uA follower
XQlefn vcc sp lsn gnd npn13G2 Nx=1              $ matched to XQlefp
XRclsinkp lsp clsinkp gnd rppd w=0.5u l=8.13u   $ 4.4 kOhm, 0.2 V off the sink Vce
XQlsinkp clsinkp vbn elsinkp gnd npn13G2 Nx=1   $ 50 uA sink
XRclsinkn lsn clsinkn gnd rppd w=0.5u l=8.13u   $ 4.4 kOhm, 0.2 V off the sink Vce
XQlsinkn clsinkn vbn elsinkn gnd npn13G2 Nx=1   $ matched to XQlsinkp
XRlsinkp elsinkp gnd gnd rppd w=0.5u l=8.13u    $ 4.4 kOhm for 50 uA at half the reference density
XRlsinkn elsinkn gnd gnd rppd w=0.5u l=8.13u    $ matched to XRlsinkp
XQlp gatep lsp ltail gnd npn13G2 Nx=1           $ 0.1 mA switch
XQln gaten lsn ltail gnd npn13G2 Nx=1           $ matched to XQlp
XQltail ltail vbn eltail gnd npn13G2 Nx=1       $ 0.1 mA, same density as the reference leg
XRltail eltail gnd gnd rppd w=0.5u l=3.59u      $ 2 kOhm for 0.1 mA

* CURRENT FOLD
* As in cmldiv_ls, each switch pulls its current from an hv pmos diode that the fold mirrors, so the gate drive is
* whatever the pmos needs and rises with its threshold at -40 C. The off diode drifts up to about a threshold below
* vcc, which keeps the off switch under 1.6 V of Vce at fast.
* The fold drains sit on the nmos diodes, so up to vcc lies across their drain junctions. The kit's own I/O level
* shifter (sg13g2_LevelUp) uses sg13_hv_pmos the same way at its 3.3 V I/O supply.
XPdp gatep gatep vcc vcc sg13_hv_pmos w=8u l=0.45u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u    $ 4:1 with XPfp, cmldiv_ls's diode density
XPdn gaten gaten vcc vcc sg13_hv_pmos w=8u l=0.45u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u    $ matched to XPdp
XPfp foldp gatep vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u      $ 25 uA at 27 C, PTAT
XPfn foldn gaten vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u      $ matched to XPfp
cwgatep gatep gnd 1f                            $ 10 um from the diode to the fold
cwgaten gaten gnd 1f                            $ matched to cwgatep
XNdp foldp foldp gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u        $ diode near 1 V at 25 uA
XNdn foldn foldn gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u        $ matched to XNdp

* VDD SIDE
* comp is pulled low while sp is low, so q follows the sampled Q (high for the wrong sign).
XNpull comp foldp gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u       $ 1:1 with XNdp
XNmir mirror foldn gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u      $ 1:1 with XNdn
XPmd mirror mirror vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ diode for the pull-up mirror
XPpush comp mirror vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ 1:1 with XPmd

* OUTPUT DRIVER
XPi1 mid comp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u       $ static output, minimum load on comp
XNi1 mid comp gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u       $ half the pmos width
XPi2 q mid vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u              $ drives the synchroniser flop
XNi2 q mid gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u          $ half the pmos width

.ends qsign
