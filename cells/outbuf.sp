.subckt outbuf inp inn outp outn vbn vcc gnd

* INPUT COUPLING
* The tank sits at vcc, so the pair is AC-coupled and biased 0.58 V below vcc. The conducting side follows the
* tank peak almost fully, and the bias sets how far the tail node sits below the off side's collector.
XCp inp basep cap_cmim w=4u l=4u                $ 24 fF against the larger pair
XCn inn basen cap_cmim w=4u l=4u                $ matched to XCp
XRbp bias basep gnd rppd w=0.5u l=9.36u         $ 5 kOhm, keeps the base current drop near 60 mV at slow
XRbn bias basen gnd rppd w=0.5u l=9.36u         $ matched to XRbp

* BASE BIAS
* A divider from vcc holds the bias a fixed share of vcc below it at every corner. A PTAT sink through a
* resistor from vcc let the bias fall to 0.92 V below vcc at slow, which put the off side over 1.6 V of Vce.
XRdrop vcc bias gnd rppd w=1u l=10.3u           $ 2.75 kOhm, 0.58 V below vcc at tt with the base current
XRfoot bias gnd gnd rppd w=1u l=37.2u           $ 9.75 kOhm, 0.2 mA in the divider
XCbias bias gnd cap_cmim w=8u l=8u              $ 96 fF, holds the bias against common-mode kick

* PAIR
* Each side is four Nx=1 units, because the kit draws one mismatch factor per npn13G2 instance whatever its Nx,
* and the I and Q buffers' skew adds straight to the I/Q error.
XQp1 outn basep tail gnd npn13G2 Nx=1           $ 1.25 mA per emitter when fully switched
XQp2 outn basep tail gnd npn13G2 Nx=1
XQp3 outn basep tail gnd npn13G2 Nx=1
XQp4 outn basep tail gnd npn13G2 Nx=1
XQn1 outp basen tail gnd npn13G2 Nx=1           $ matched to XQp1 to XQp4
XQn2 outp basen tail gnd npn13G2 Nx=1
XQn3 outp basen tail gnd npn13G2 Nx=1
XQn4 outp basen tail gnd npn13G2 Nx=1
XRlp vcc outp gnd rppd w=4u l=1.0u              $ 80 Ohm, 0.4 V swing at 5 mA
XRln vcc outn gnd rppd w=4u l=1.0u              $ matched to XRlp

* TAIL
* The units are npn13G2v for the card's 2.2 V of Vce, with the shortest emitter the kit draws. With the default
* 2.5 um emitter the rising output edge took 17.4 ps at fast, against 13.7 ps with npn13G2 units.
XQtail1 tail vbn etail gnd npn13G2v Nx=1 le=1u  $ ten single units at 0.5 mA, one mismatch draw each
XQtail2 tail vbn etail gnd npn13G2v Nx=1 le=1u
XQtail3 tail vbn etail gnd npn13G2v Nx=1 le=1u
XQtail4 tail vbn etail gnd npn13G2v Nx=1 le=1u
XQtail5 tail vbn etail gnd npn13G2v Nx=1 le=1u
XQtail6 tail vbn etail gnd npn13G2v Nx=1 le=1u
XQtail7 tail vbn etail gnd npn13G2v Nx=1 le=1u
XQtail8 tail vbn etail gnd npn13G2v Nx=1 le=1u
XQtail9 tail vbn etail gnd npn13G2v Nx=1 le=1u
XQtail10 tail vbn etail gnd npn13G2v Nx=1 le=1u
XRtail etail gnd gnd rppd w=10u l=0.89u         $ 30 Ohm for 5.1 mA
cwtail tail gnd 2f                              $ 20 um of wire to the pair

.ends outbuf
