.subckt cmldiv inp inn outp outn vbn vcc gnd

* CLOCK LEVEL SHIFT
* One Vbe down from the input so that the clock pairs sit under the latch pairs with 0.5 V across each tail.
* XRoffset holds clkn 80 mV low. With no input the divider would otherwise free-run near 15 to 20 GHz and
* pass a false count down the chain, so it stops instead.
XQefp vcc inp clkp gnd npn13G2 Nx=1             $ 0.4 mA follower
XQefn vcc inn efn gnd npn13G2 Nx=1              $ matched to XQefp
XRoffset efn clkn gnd rppd w=1u l=0.5u          $ 197 Ohm, 80 mV at 0.4 mA
XRcsinkp clkp csinkp gnd rppd w=1u l=1.67u      $ 500 Ohm, 0.2 V off the sink Vce
XQsinkp csinkp vbn esinkp gnd npn13G2 Nx=4      $ 0.4 mA at 100 uA per emitter
XRcsinkn clkn csinkn gnd rppd w=1u l=1.67u      $ 500 Ohm, 0.2 V off the sink Vce
XQsinkn csinkn vbn esinkn gnd npn13G2 Nx=4      $ matched to XQsinkp
XRsinkp esinkp gnd gnd rppd w=1u l=1.67u        $ 500 Ohm for 0.4 mA
XRsinkn esinkn gnd gnd rppd w=1u l=1.67u        $ matched to XRsinkp
cwclkp clkp gnd 3f                              $ 30 um of clock wire to both latches
cwclkn clkn gnd 3f                              $ matched to cwclkp

* MASTER LATCH
* Transparent while clkn is high. Its data are the slave outputs crossed over, which makes the divide-by-2.
XQmtp mn outn mtrack gnd npn13G2 Nx=2           $ 0.7 mA per emitter at full current
XQmtn mp outp mtrack gnd npn13G2 Nx=2           $ matched to XQmtp
XQmhp mn mp mhold gnd npn13G2 Nx=2              $ same size as the track pair
XQmhn mp mn mhold gnd npn13G2 Nx=2              $ matched to XQmhp
XQmct mtrack clkn mtail gnd npn13G2 Nx=2        $ 1.4 mA clock switch
XQmch mhold clkp mtail gnd npn13G2 Nx=2         $ matched to XQmct
XQmtail mtail vbn emtail gnd npn13G2 Nx=8       $ 1.4 mA at 175 uA per emitter
XRmtail emtail gnd gnd rppd w=2u l=0.76u        $ 132 Ohm for 1.4 mA
XRmp vcc mp gnd rppd w=1u l=0.57u               $ 214 Ohm, 0.3 V swing at 1.4 mA
XRmn vcc mn gnd rppd w=1u l=0.57u               $ matched to XRmp
cwmp mp gnd 2f                                  $ 20 um to the slave
cwmn mn gnd 2f                                  $ matched to cwmp

* SLAVE LATCH
XQstp outn mp strack gnd npn13G2 Nx=2           $ 0.7 mA per emitter at full current
XQstn outp mn strack gnd npn13G2 Nx=2           $ matched to XQstp
XQshp outn outp shold gnd npn13G2 Nx=2          $ same size as the track pair
XQshn outp outn shold gnd npn13G2 Nx=2          $ matched to XQshp
XQsct strack clkp stail gnd npn13G2 Nx=2        $ 1.4 mA clock switch
XQsch shold clkn stail gnd npn13G2 Nx=2         $ matched to XQsct
XQstail stail vbn estail gnd npn13G2 Nx=8       $ 1.4 mA at 175 uA per emitter
XRstail estail gnd gnd rppd w=2u l=0.76u        $ 132 Ohm for 1.4 mA
XRsp vcc outp gnd rppd w=1u l=0.57u             $ 214 Ohm, 0.3 V swing at 1.4 mA
XRsn vcc outn gnd rppd w=1u l=0.57u             $ matched to XRsp
cwoutp outp gnd 2f                              $ 20 um back to the master
cwoutn outn gnd 2f                              $ matched to cwoutp

.ends cmldiv
