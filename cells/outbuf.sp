.subckt outbuf inp inn outp outn vbn vcc gnd

* INPUT COUPLING
* The tank sits at vcc, so the pair is AC-coupled and biased 0.6 V below vcc. The conducting side follows the
* tank peak almost fully, and the lower bias keeps the tail Vce under 1.6 V at 0.9 V of tank swing.
XCp inp basep cap_cmim w=4u l=4u                $ 24 fF against the larger pair
XCn inn basen cap_cmim w=4u l=4u                $ matched to XCp
XRbp bias basep gnd rppd w=0.5u l=9.36u         $ 5 kOhm, keeps the base current drop near 60 mV at slow
XRbn bias basen gnd rppd w=0.5u l=9.36u         $ matched to XRbp

* BASE BIAS
XRdrop vcc bias gnd rppd w=1u l=11.28u          $ 3 kOhm, 0.6 V at 200 uA
XRcol bias cbias gnd rppd w=1u l=9.36u          $ 2.5 kOhm takes 0.5 V off the sink Vce
XQbias cbias vbn ebias gnd npn13G2 Nx=2         $ 200 uA sink, same density as the reference leg
XRbias ebias gnd gnd rppd w=1u l=3.59u          $ 1 kOhm for 200 uA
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
XQtail tail vbn etail gnd npn13G2 Nx=10         $ 5 mA at 500 uA per emitter
XRtail etail gnd gnd rppd w=10u l=0.85u         $ 29 Ohm for 5 mA
cwtail tail gnd 2f                              $ 20 um of wire to the pair

.ends outbuf
